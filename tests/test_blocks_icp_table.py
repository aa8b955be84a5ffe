# ---------------------------------------------------------------------------------------------
# test_blocks_icp_table.py: pump table choice and its file
# ---------------------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import icp_table  # noqa: E402
import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
A, B = CASES / "model_icp_a", CASES / "model_icp_b"


def test_one_corner_known_answer():
    # tt, Kvco 0.27 to 0.30 GHz/V, 12.5 kOhm: 20 uA gives under 1.3 MHz, 75 uA over 3 MHz
    chosen = icp_table.choose(*icp_table.read_runs([A]))
    assert {b: c[0] for b, c in chosen.items()} == {5: 9, 6: 9}
    assert 1.3e6 < chosen[5][2] < 3.0e6


def test_low_gain_corner_pulls_its_band_up_in_both_orders():
    # ff_hot's Kvco of 0.14 to 0.15 GHz/V on band 6 needs the most current; band 5 is untouched
    for dirs in ([A, B], [B, A]):
        chosen = icp_table.choose(*icp_table.read_runs(dirs))
        assert chosen[5][0] == 9
        assert chosen[6][0] == 15


def test_fill_takes_nearest_used_band():
    chosen = {5: (9, 0, 0, 0), 6: (15, 0, 0, 0)}
    table = icp_table.fill(chosen)
    assert table[0] == 9 and table[5] == 9 and table[6] == 15 and table[31] == 15
    assert len(table) == 32


def test_written_table_reads_back(tmp_path):
    chosen = icp_table.choose(*icp_table.read_runs([A]))
    table = icp_table.fill(chosen)
    mem = tmp_path / "icp_table.mem"
    icp_table.write_mem(mem, table, chosen, [A], "python3 model/icp_table.py x")
    assert model_bench.read_icp_table(mem) == table
    assert "generated" in mem.read_text().splitlines()[1]


def test_missing_or_garbled_input_fails(tmp_path):
    d = tmp_path / "run"
    shutil.copytree(A, d)
    (d / "model_pump.csv").unlink()
    with pytest.raises(ValueError):
        icp_table.read_runs([d])
    shutil.copy(A / "model_pump.csv", d / "model_pump.csv")
    (d / "model_bands.csv").write_text("corner,band,n_list,point\n")
    with pytest.raises(ValueError):
        icp_table.read_runs([d])


def test_garbled_mem_fails(tmp_path):
    mem = tmp_path / "icp_table.mem"
    mem.write_text("\n".join(["9"] * 31) + "\n")
    with pytest.raises(ValueError):
        model_bench.read_icp_table(mem)
    mem.write_text("\n".join(["9"] * 31 + ["g"]) + "\n")
    with pytest.raises(ValueError):
        model_bench.read_icp_table(mem)
    mem.write_text("\n".join(["9"] * 31 + ["0"]) + "\n")
    with pytest.raises(ValueError):
        model_bench.read_icp_table(mem)


def _git(d, *args):
    import subprocess
    subprocess.run(["git", "-C", str(d), "-c", "user.name=t", "-c", "user.email=t@t", *args],
                   check=True, capture_output=True)


def test_run_source_names_the_commit_and_refuses_changed_trees(tmp_path):
    import subprocess
    tree = tmp_path / "tree"
    run = tree / "build" / "tt"
    shutil.copytree(A, run)
    (tree / "a.txt").write_text("a\n")
    _git(tree, "init", "-q")
    _git(tree, "add", "a.txt")
    _git(tree, "commit", "-q", "-m", "a")
    head = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short=7", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert icp_table.run_source([run]) == (head, ["build/tt"])
    (tree / "a.txt").write_text("b\n")
    with pytest.raises(ValueError):
        icp_table.run_source([run])
    with pytest.raises(ValueError):
        icp_table.run_source([tmp_path])
