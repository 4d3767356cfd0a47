# Trim bench cases

These inputs test the trim bench's reading of its own ngspice output (`linquad/trim.py`).

| File | Origin |
| --- | --- |
| `op_code6.txt` | the operating point that the code search wrote at code 6 in the low range (`search0_op6.txt` of `signoff sim signoff/linquad.toml trim --corner typ`): branch current 21.31 µA, then v(code0) to v(code3) at 1.2 V, 0, 1.2 V and 0 |
