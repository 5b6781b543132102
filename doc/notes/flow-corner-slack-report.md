# Flow: slack of each corner

The flow's final report gives one worst setup and one worst hold slack over both corners, and the bench prints each corner's slack beside the worst. The first hook after the final report called `report_worst_slack -corner`, which the installed OpenROAD rejects (STA-0562): its timer calls the corners scenes. The final report step then failed, so the flow stopped with an error rather than a figure (a scratch run of the kit's `gcd` example with the same corner settings).

The hook `flow/corner_slack.tcl` now takes each corner's scene with `sta::find_scene` and writes `sta::worst_slack_scene` for max and min into `6_corner_slack.rpt`, in the final report step itself, after extraction. Read back on the same `gcd` layout, it gave -780.63 ps setup and 9.77 ps hold at the slow corner and -222.58 ps and 37.79 ps at the fast corner, and `report_worst_slack` over both corners in the same step gave -780.63 ps and 9.77 ps. Hold is worst at the slow corner there, so neither check can be read from one corner alone.
