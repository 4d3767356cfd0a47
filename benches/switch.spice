linquad range switch and tie switch on-resistance

.param range=0

* supply
vdd vdd 0 dc {vdd}
vss vss 0 dc 0

* drive the control inputs through 1 kOhm
vrange nrange 0 dc {range*vdd}
rrange nrange range 1k
vcode ncode 0 dc 0
rcode0 ncode code0 1k
rcode1 ncode code1 1k
rcode2 ncode code2 1k
rcode3 ncode code3 1k
rtrack ncode track 1k

xdrv vdd vss range track code0 code1 code2 code3 rng rngb trk trkb c0 c0b c1 c1b c2 c2b c3 c3b linquad_drivers
xcap vdd vss p q rng rngb linquad_capbank

* bank terminals, each swept in turn
vp p 0 dc 0.3
vq q 0 dc 0.7

* hold S 1 mV below P for RANGE low, or below Q for RANGE high
bforce nforce 0 v = (1-range)*v(p) + range*v(q)
vdelta nforce xcap.s dc 1m

.control
set noaskquit
set ron_done = 0
set tie_done = 0

* sweep the range switch over V(P), up to 0.45 V because the slow corner reaches 0.43 V at code 15
echo "sweeping V(P) with RANGE low"
destroy all
dc vp 0.2 0.45 0.005
let ron = 1m/abs(i(vdelta))
let rng_level = v(rng)/v(vdd)
if length(ron) eq 51 and vecmax(rng_level) < 0.05
  let ron_worst = vecmax(ron)
  if ron_worst > 0 and ron_worst < 1e9
    set ron_value = "$&ron_worst"
    set ron_done = 1
  end
end

* sweep the tie switch over the whole span of V(Q)
echo "sweeping V(Q) with RANGE high"
alterparam range=1
reset
destroy all
dc vq 0.45 0.93 0.01
let tie = 1m/abs(i(vdelta))
let rng_level = v(rng)/v(vdd)
if length(tie) eq 49 and vecmin(rng_level) > 0.95
  let tie_worst = vecmax(tie)
  if tie_worst > 0 and tie_worst < 1e9
    set tie_value = "$&tie_worst"
    set tie_done = 1
  end
end

* print only what came from complete sweeps
if $ron_done = 0
  echo "error: the range switch sweep failed"
  quit 1
end
if $tie_done = 0
  echo "error: the tie switch sweep failed"
  quit 1
end
echo "ron_ohm = $ron_value"
echo "tie_ohm = $tie_value"
.endc

.end
