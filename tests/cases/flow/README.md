# Flow report cases

These inputs test the report readers of `flow/harden.py`.

| File | Origin |
| --- | --- |
| `route_drc_27.rpt` | the detailed router's marker report for the trim controller, from a route stopped after one iteration (`detailed_route -droute_end_iter 1` on the flow's `5_1_grt.odb`), so that it still holds 27 markers |
| `route_27.log` | the router's closing lines of the same run, with its count of 27 violations |
| `drt_antennas_3.log` | the report of `check_antennas` on the routed controller of `make flow` with the cumulative area ratio of Metal2 to Metal4 lowered to 30, written by `antenna_cases.tcl`, 3 nets and 3 pins |
| `drt_antennas_9.log` | the same with the ratio of Metal3 lowered to 12, 9 nets and 11 pins |
| `antenna_cases.tcl` | the OpenROAD script that wrote the two antenna reports, with its command line in its header |
