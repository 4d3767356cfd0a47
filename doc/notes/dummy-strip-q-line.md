# Q line against the lower dummy strip

When the ring of full dummy units around the bank was replaced by 7 um strips at the array's own gap, the kit's DRC failed once on TM1.b (TopMetal1 space 1.64 um). The lower strips had moved up to 2.6 um of Metal5 below the first row, and the TopMetal1 line that takes Q down to its via landing ended 1.55 um from the top plate of the strip below it. Before, the lower row of dummies sat 6 um further down to make room for the landings.

The landings of P, S and Q now sit in the 2.6 um gap with the 1.6 um Q pad centred in it, and the Q line on TopMetal1 starts 0.3 um above the pad's lower edge. It still encloses its TopVia1 by 0.49 um and clears the strip's top plate by 1.75 um.
