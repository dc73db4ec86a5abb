# Controller place and route

We take the calibration controller, rtl/tomtrip_cal.sv, through the stock OpenROAD-flow-scripts (ORFS) on ihp-sg13g2 with the sg13g2_stdcell library, and then time the routed layout ourselves. The flow is the one installed under `$FLOW_HOME`. This folder holds only our configuration, constraints and hooks, and the script that runs the flow and reads the figures.

## Running

    python3 flow/run.py

The script runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` on 2 cores in `$SIGNOFF_DIR`, or in build/flow when that is unset, after emptying the flow's own folders there. It needs make, openroad, yosys, klayout, iverilog and vvp on the path, and ORFS's Python scripts need PyYAML. The whole run takes a little over a minute on 2 cores. In signoff it is the bench `flow`.

Then it checks and times the routed result:

1. The final netlist, 6_final.v, runs the controller's own testbench (tests/logic/tomtrip_cal_tb.sv, around the real-number model in model/tomtrip_model.sv) in Icarus with the kit's cell models, so that a front end that misreads the SystemVerilog shows as failures.
2. flow/timing.tcl reads 6_final.odb, 6_final.spef from the flow's extraction and our constraint.sdc in one openroad session for each corner, with only that corner's Liberty loaded.
3. The detailed router's DRC report gives the violations, and its log's last count must agree.

A failed flow, a missing report, or a figure that can't be read ends the script with exit code 1 and the reason on stderr.

## Figures

| Figure | Meaning |
|---|---|
| setup_slack_ns | Worst max-path slack (setup and recovery) over the slow and fast corners |
| hold_slack_ns | Worst min-path slack (hold and removal) over both corners |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | The same at one corner |
| route_violations | Violations the detailed router leaves |
| area_um2 | Core area, the rows' box |
| die_area_um2 | Die area, with the power ring around the core |
| cells | Placed cells, fill left out |
| netlist_failures | Testbench failures of the routed netlist, always 0 when the script succeeds |

## Settings

| Setting | Value | Why |
|---|---|---|
| Clock clk | 20000 ns (50 kHz) | The controller's clock |
| Input and output delays | 20% of the period for max, 0 for min | Both inputs are asynchronous in use, timed as launched by clk |
| Derate | 0.95 early, 1.05 late | The 5% derate that signoff asks of every SDC |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | Repair and timing at both |
| Die | 141.12 x 147.42 um | 20 um or more around the core for the power ring |
| Core | 100.8 x 102.06 um | At least 100 um for the ring, on whole sites and rows |
| Clock tree | clusters of 8, buffers every 100 um | The Liberty fanout limit of 8 |
| Hold margin | 0.05 ns | Repair beyond the bare check |
| Fill | sg13g2_fill_1 to _8, before detailed routing | No decap, and the router checks the filled rows |
| Seed | OR_SEED = 1 | Repeatable detailed routing |

The constraints source /opt/signoff/sdc.tcl, so that port delays count from the clock tree's mean arrival once the tree is built. post_cts.tcl reads the SDC again after clock tree synthesis and repairs timing there, because the flow's own repair at that step would use the budgets from before the tree.
