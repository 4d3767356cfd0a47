# Flow report cases

These inputs test the report readers of `flow/harden.py`.

| File | Origin |
| --- | --- |
| `route_drc_27.rpt` | the detailed router's marker report for the trim controller, from a route stopped after one iteration (`detailed_route -droute_end_iter 1` on the flow's `5_1_grt.odb`), so that it still holds 27 markers |
| `route_27.log` | the router's closing lines of the same run, with its count of 27 violations |
