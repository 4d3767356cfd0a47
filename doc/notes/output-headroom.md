# Output headroom and cascode bias

The output device MO and its cascode share the roughly 0.4 V at which the load holds IOUT. The cascode gate was first taken from a 1 um by 11 um diode in strong inversion. Its voltage rose from 0.45 V at code 0 to 0.64 V at code 15, so the cascode entered triode at code 15 while MO sat at its saturation edge at code 0. A 0.3 um by 2 um diode followed the code more gently but was still in strong inversion, and with the rebuilt output the cascode stayed 32 to 96 mV below its saturation voltage at code 15 at the typical, fast and slow_hot corners.

The output cascode is now 120 um wide, for a low saturation voltage at its current, and the VCAS diode is 0.5 um by 2 um, which balances MO's headroom at code 0 against the cascode's at code 15. The op bench prints both at codes 0 and 15, and project rows hold them at 0 mV or more. The least margins are 12.9 mV for MO (fast_cold, code 0) and 4.6 mV for the cascode (fast, code 15), so the stack has little room to spare at the ends of the code range.
