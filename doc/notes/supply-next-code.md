# Supply at the next code

At typ the VDD pin drew 94.31 uA at the trimmed code 6 and 101.41 uA at code 7, about 7.1 uA a code, because nearly all of the supply scales with IDAC. At code 7 (IDAC 1.94 uA) an operating point split it into the core (Q source 23.4 uA and M1 about 24.5 uA, since the P sink runs 4 to 10 % above the Q source), M3 with 10.85 uA (split sink 8.13 and MR 2.72), the standing source with 35.5 uA, and the bias legs (PMOS diode, NREF leg and VCAS leg, 1.94 to 1.98 uA each, and the DAC's cascode bias, 0.6 uA).

The NREF and VCAS legs now run at half of IDAC. Each side is a series stack of two of the old devices, which acts as one device of twice the length at the same current density. That gave 99.45 uA at code 7 and 92.50 uA at code 6 (trim bench at typ). Things that failed on the way:

- A stacked NREF diode of two 6 um fingers put 2.3 % more current into the P sink at typ and 4.8 % at slow than the one-finger diode, which cost 0.16 dB of gain at ss, -40 C and 1.08 V with bcs capacitors. A single diode of 6/6 um or 3/3 um was far worse (the sink at 0.81 and 1.30 of its share). Fingers of 6.1 um bring typ back within 0.2 %.
- A PMOS leg of half width (7.5 um) in place of the stack gave about 4 % more than half the current, by a corner-dependent amount, and the supply rose to 100.15 uA.
- The DAC's cascode-gate leg at a quarter slowed the power-up enough to show as THD in the short settling that the transient had then.
- The output's quiescent share gives nothing without breaking a row. The MO-to-MR mirror is linear, and the distortion comes from the M3 and MR series, so it follows only how M3's current divides between the split sink and MR. Two fewer MO fingers and one fewer standing source unit save 1.9 uA but cost 0.67 dB of gain. Every split-sink or MR change that gives the gain back costs about 0.055 percentage point of THD per dB, against a margin of 0.07 at ff, -40 C and code 0 in the low range. The standing source alone can't move, because the load DC already spans -3.2 to +3.1 uA.

The aim of 95 uA is therefore not reached in IREF mode. The output stage would have to carry signal in both halves (a PMOS mirror in place of the standing source) to give more, which changes the architecture.
