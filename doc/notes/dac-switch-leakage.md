# DAC cell switches leaking at the fast corner

The first cell switches were single NMOS devices of 1 um by 0.5 um. At ff and 85 C their threshold falls to about 0.1 V, and an off switch leaked about 10 nA per um of width into IDAC, which raised the code 0 current by 5.7 %.

Each cell now has two stacked 0.13 um switches, 0.5 um wide per unit. The off-cell leakage measured 0.18 nA per unit at the fast corner, and the drop across the pair leaves every unit at least 233 mV above its saturation voltage.
