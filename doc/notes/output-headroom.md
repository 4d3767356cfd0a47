# Output headroom and cascode bias

The output device MO carries about 2.5 times the branch current to give unity gain, and the load supplies whatever the standing PMOS source does not. With a standing source of I, IOUT fell to 0.309 V at code 15 at the typical corner. The standing source is now 1.25 I (five PMOS units), which raised IOUT to 0.326 V there and costs about 5.7 uA at code 7.

The cascode gate was first taken from a 1 um by 11 um diode in strong inversion. Its voltage rose from 0.45 V at code 0 to 0.64 V at code 15, so the cascode entered triode at code 15 while MO sat at its saturation edge at code 0. A 0.3 um by 2 um diode in moderate inversion follows the code more gently. With MO at eleven times MR, the cascode is still 32 to 96 mV below its saturation voltage at code 15 at the typical, fast and slow_hot corners, and MO is 6 to 19 mV below its own at code 0 at the typical, fast and fast_cold corners. IOUT leaves only about 0.32 V for two saturation voltages of about 0.18 V each. The rows at the trimmed codes are met, but this is open and listed.
