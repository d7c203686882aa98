# Logic flow: no slack for each corner

Seen: the flow's final report (6_finish.rpt and its metrics) gives one worst setup and one worst
hold slack over both Liberty corners, and `report_worst_slack -corner slow` stops with STA-0562 in
the installed OpenROAD (26Q2). The bench could not show which corner sets each figure.

Cause: this OpenSTA has replaced corners with scenes. report_worst_slack takes no corner, while
report_checks takes `-scenes`.

Fix: flow/final_slack.tcl runs in the flow's final report step (POST_FINAL_REPORT_TCL), on the
extracted parasitics, and writes `report_checks -scenes CORNER -format slack_only` for setup and
hold at each corner to 6_corner_slack.rpt. flow/logic_flow.py takes the worst group of each
section and then the worse corner.

The first run of the bench through this report printed no slack and exited 1, because the group
of the set_max_delay paths is called "path delay" and the reader expected one word before the
slack. The reader now takes the last word of a line as the slack, and the case is in the tests.
