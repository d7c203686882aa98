# A divbuf measure voided the clkbuf rows

## Seen

At the slow corner the buffer testbench printed no clock_duty or clock_edges value, although clkbuf
switched correctly (`signoff sim signoff/pll.toml buffer --corner slow`, first testbench).

## Cause

div_out did not reach 20 % of the supply, so the divbuf edge measures failed. signoff voids a run
when a failed measure is used by later lines, and the clkbuf figures shared that run.

## Fix

The testbench measures the divbuf output extremes first and runs the divbuf edge measures only
when the output crosses both 20 % and 80 % of the supply. Otherwise it prints the extremes and a
message instead of div_edge_ps.
