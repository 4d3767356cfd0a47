# Tie columns cut short

The first LVS of the bank found the source and drain of both ties unconnected and S split in two. The Metal1 columns from the devices down to their tracks were all cut at the bottom of the range switch, whose fingers are 10 um long, while the ties' 4 um fingers end 6 um higher. The columns now start at the bottom of their own device, and the bank matches its schematic with 47 devices.
