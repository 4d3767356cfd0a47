# Trim bench cases

These inputs test the trim bench's reading of its own ngspice output (`linquad/trim.py`).

| File | Origin |
| --- | --- |
| `op_code6.txt` | the operating point that the code search wrote at code 6 in the low range (`search0_op6.txt` of `signoff sim signoff/linquad.toml trim --corner typ`): branch current 21.31 µA, then v(code0) to v(code3) at 1.2 V, 0, 1.2 V and 0 |
| `idd_code7.txt` | the VDD pin current by operating point at code 7 in the low range, the code above the trimmed code 6 (`supply0_idd.txt` of the same command on the circuit before the supply was cut for the next code): i(vdd) of -101.41 µA |
