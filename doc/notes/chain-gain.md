# Chain gain below unity

M3 and the diode MR form a follower that passes only about 0.45 of the Q swing, so with MO ten times MR the chain measured -0.5 to -0.8 dB at the typical corner and -1.56 dB at slow in the low range. MO is now eleven times MR, which raises the gain by 0.8 dB and draws its extra current from the load rather than from VDD.
