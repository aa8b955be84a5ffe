# ---------------------------------------------------------------------------------------------
# jolt.py: the loop script, benches model and loop
# ---------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

USAGE = "usage: python3 model/jolt.py model|loop"


def main(argv):
    if argv[1:] == ["model"]:
        import model_bench
        return model_bench.main()
    if argv[1:] == ["loop"]:
        import loop_bench
        return loop_bench.main()
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (spice.SimError, RuntimeError, ValueError, OSError) as err:
        print(f"{' '.join(sys.argv[1:])} bench failed: {err}", file=sys.stderr)
        sys.exit(1)
