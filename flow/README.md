# Logic flow

The logic (mkp_digital with its two mkp_phase decoders and the sinc2 decimator mkp_sinc2) is placed and routed on sky130hd by the stock OpenROAD-flow-scripts in `$FLOW_HOME`, from `config.mk` and `constraint.sdc` in this folder. The co-simulation wrapper mkp_cosim is not part of it. The flow repairs and times the logic at 40 MHz at two Liberty corners, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a 5% derate on early and late delays, and its final report times the routed layout with parasitics extracted by OpenRCX.

## Running the flow

Run `make flow` from the project's root. It calls `scripts/flow.py`, which runs synthesis, floorplan, placement, clock tree, routing and the final report, and writes everything into `build/flow` (the flow's own log is `build/flow/flow.log`). OpenROAD uses two threads, and you can set `FLOW_CORES` to change that. The script prints each step as it finishes and then these figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup slack after routing, the worse of the two corners |
| hold_slack_ns | worst hold slack after routing, the worse of the two corners |
| violations | routing DRC violations, antenna net and pin violations after routing, and max-slew, max-cap and max-fanout violations in the final report |
| flow_cpu_s | user and system CPU time of every process of the flow |

The script exits with an error when a step fails or when a report or a figure is missing. The sign-off runs the same script as the bench `flow` in its own run folder (`signoff sim signoff/adc.toml flow --corner tt`). KLayout DRC and LVS of the final GDS (the flow's `make drc` and `make lvs`) are not run. Its LVS is known to fail as installed.

## Constraints

| Ports | Budget | Reason |
|---|---|---|
| clk | 25 ns period, 0.25 ns setup and 0.05 ns hold uncertainty | the 40 MHz sample clock |
| qp, qn | 0 ns to 3 ns after the rising edge of clk | the sampler resolves after the rising edge and holds until the next one, and the logic captures on the falling edge |
| rst_n, pd | at most 5 ns to the first register, no hold check | asynchronous, each passes a two-register synchroniser |
| code_p, code_n, code, dout, dout_valid | 8 ns before the rising edge of clk | the outputs change after the falling edge, and the user's logic reads them on the rising edge |

Every input is driven by a buf_2, every output carries 20 fF, and the design is held to a transition of 1.5 ns and a fanout of 16.

## Results

These figures come from `signoff sim signoff/adc.toml flow --corner tt` on the RTL of commit 32b5df9, which contains the decimator. They are taken from the routed and extracted layout.

| Figure | Value | Where |
|---|---|---|
| setup slack | 0.397 ns | slow corner, ring_p.advance[0] to the output code[4] |
| hold slack | 0.121 ns | fast corner, reset_sync[0] to reset_sync[1] |
| violations | 0 | routing DRC 0, antenna 0, max slew, max cap and max fanout 0 |
| cells | 1095 | tap and fill cells not counted |
| die | 168.2 um x 168.2 um | 41.6% of the core used |
| CPU time | 429 s | flow_cpu_s, 4 min 37 s of wall time; a second run of the same commit gave the same figures in 504 s of CPU time |
