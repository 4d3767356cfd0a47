# Pole fit that stopped short at slow_hot

The pole bench first took the lowest fit order that left 1e-6 relative error. In the low range at slow_hot (code 14, source capacitance out) the error stayed at 1.7e-6 from order 6 to 13, because a small feature of the bias loops between 0.13 f and 0.26 f needs two more pole pairs, and the bench failed with no fit.

The bench now fits every order from 1 to 16 and takes the lowest order that reaches 1e-6 or three times the least error, whichever is larger. Order 14 reaches 8.5e-9 there, and the low-frequency poles it adds pair with zeros of the same fit, so they count as doublets. Taking the lowest good order rather than the best one matters too: at order 16 the poles near 6 f to 9 f in the high range moved by about 7 % against order 9, although both fits left under 1e-7 error, because clustered poles with nearby zeros are poorly determined by any fit.
