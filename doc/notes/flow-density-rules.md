# Density rules on the hardened trim controller

The flow's own KLayout check (`make drc` of the stock flow, deck sg13g2_minimal) reports 15 errors on the routed controller. Every one is a density or fill rule (AFil, GFil, M1 to M5 and their fill rules, TM1 and TM2) whose marker is the whole 145 um by 145 um block, so the block has too little metal on its own. With the flow's metal fill switched on (USE_FILL) the TopMetal rules clear and 13 remain, because the fill script adds nothing on Metal1 to Metal5 here.

Density is a rule of the whole chip, which gets its fill at the top level, so `flow/harden.py` does not run this check. Its `violations` figure counts the detailed router's DRC markers (`5_route_drc.rpt`, checked against the router's last count in `5_2_route.log`) and the antenna nets of the final `check_antennas` (`drt_antennas.log`, checked against the summary in `5_2_route.log`). The density rules must be checked on the chip.
