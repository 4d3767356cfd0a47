# Gate contact on a lone short finger

The first bank layout failed the kit's DRC on the two tie devices (Cnt.g, Cnt.h, M1.a, M1.c and M1.c1). Their gate strap was drawn exactly as wide as the single 0.13 um finger, so the 0.16 um contact hung over the poly and its Metal1. The range switch was clean because its strap runs across ten fingers.

The gate strap of a device whose fingers span less than 0.5 um is now widened to 0.5 um around the finger, which gives the contact 0.17 um of poly on each side.
