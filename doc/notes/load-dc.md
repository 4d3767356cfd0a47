# DC into the load

The first output stage fed IOUT from a standing PMOS source of 1.25 I while MO carried 2.2 to 2.5 I at the trimmed code, so 11.5 to 40.9 uA of DC flowed out of the 2 kOhm load into the macro (24.4 uA at typ). The supply current at the VDD pin looked met only because the load supplied the rest. A standing source equal to MO's current would have drawn about 114 uA at typ against the 100 uA limit.

The output now needs far less standing current for the same gain. A split sink at R (four fingers of the P-sink type, 4 IDAC) takes most of M3's current, so M3 runs at about 0.46 I with a high gm and the diode MR carries only about 0.13 I at a high gm/Id. MO is twelve times MR and carries 15 to 18 IDAC, and the standing source is 17 fingers of the PMOS unit (17 IDAC), so the two cancel within a few uA at every corner and code. A cascode at MR's drain holds it at the level of MO's drain, because without it the MO/MR ratio moved by 13 % between the slow and fast corners. The DAC unit was cut to a third (78 reference fingers for 10 uA), so each bias leg of one PMOS finger carries IDAC = I/12, and the NMOS reference leg and the cascode leg cost less.

Measured on the first cut of the change (schematic, scratch runs): load DC -2.5 to +3.1 uA, supply 93.9 uA at typ. The figures of the landed circuit are in the README.
