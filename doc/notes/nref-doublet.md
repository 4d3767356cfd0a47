# Signal on the NREF line

After the NMOS reference leg was cut to one finger (IDAC), the NREF line sat at about 25 kOhm and carried 6 pF of gate. The gate-drain overlap of the P sink and the split sink coupled the signal at P and R into it, and the P sink then moved with the signal. In the high range at slow_hot this made a pole-zero pair near 1.5 f, which moved the lag at f by 0.5 degree and 1.2 degrees at 2.5 f, and the second-pole fit read it as a pole at 1.67 f.

Eight NMOS gates of 10 um by 10 um now decouple NREF to VSS. The lag at f then lies within 0.15 degree of a run with NREF held by an ideal 1 uF capacitor.
