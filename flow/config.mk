# ---------------------------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of the control logic
# ---------------------------------------------------------------------------------------------
export DESIGN_NAME     = jolt_ctrl
export PLATFORM        = sky130hd

# ---- sources; make runs in the project's root ($readmemh path) ----
export VERILOG_FILES   = $(JOLT_ROOT)/rtl/jolt_ctrl.sv $(JOLT_ROOT)/rtl/jolt_fb_domain.sv \
                         $(JOLT_ROOT)/rtl/jolt_sync.sv $(JOLT_ROOT)/rtl/jolt_rstsync.sv
export SYNTH_HDL_FRONTEND = slang
# adders from ABC, not ripple chains of fa cells: the window count's subtraction shares 10 ns
export ADDER_MAP_FILE  :=
export SDC_FILE        = $(JOLT_ROOT)/flow/jolt_ctrl.sdc
export JOLT_SDC        = $(JOLT_ROOT)/flow/jolt_ctrl.sdc

# ---- corners: slow and fast bracket 1.71..1.89 V, -40..100 C ----
LIBDIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
# slow: ss at 1.60 V, cold (inverted temperature: slower than 100 C)
export SLOW_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
# fast: ff at 1.95 V, cold (fastest flip-flop clock to output)
export FAST_LIB_FILES  = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- cells that break licon.8a in Magic's full deck ----
export DONT_USE_CELLS = sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
                        sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# ---- floorplan: small die, modest use ----
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN     = 2
export PLACE_DENSITY   = 0.55

# ---- clock tree: small buffers, 172 flip-flops at 50 and 167 MHz ----
export CTS_BUF_LIST    = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# ---- repair: both corners, after the tree ----
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(JOLT_ROOT)/flow/post_cts.tcl
