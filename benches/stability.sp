embvga stability bench
* -----------------------------------------------------------------------------
* stability.sp    loop gain of A1 to A4 at every code
* -----------------------------------------------------------------------------
* The channel is built here from its blocks, as in vga_channel and vga_core,
* with a probe pair at each op-amp output. Loop gain is found by Tian's
* method: a voltage injection and a current injection at the same point,
* each in its own ac run. Phase margin is 180 deg plus the loop-gain phase at
* the unity crossing.

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"

vsrc  src   0     dc 0.50
rsrc  src   in    50

* select drivers, code 0 to start
.include "benches/fixture/code0.sp"

* channel with loop probes
xpair in vgc vg2 s1 s2 o1 o2 dn dp out vocm an ao vcm vdd 0 vga_triode_pair
xa1   ao  s1  px1 ib1 vdd 0 vga_opamp
xa2   ao  s2  px2 ib2 vdd 0 vga_opamp
xa3   dp  dn  px3 ib3 vdd 0 vga_opamp
xa4   vcm an  px4 ib4 vdd 0 vga_opamp
xtaps vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vgc vg2 vdd 0 vga_tap_string
xbias ib1 ib2 ib3 ib4 vdd 0 vga_bias

vi1   px1 o1   dc 0 ac 0
ii1   0   px1  dc 0 ac 0
vi2   px2 o2   dc 0 ac 0
ii2   0   px2  dc 0 ac 0
vi3   px3 out  dc 0 ac 0
ii3   0   px3  dc 0 ac 0
vi4   px4 ao   dc 0 ac 0
ii4   0   px4  dc 0 ac 0

.control
set num_threads=1
let high = @vdd[dc]
let code = 0
dowhile code < 11
  if code > 0
    alter vsel{$&code} dc = $&high
    let previous = code - 1
    alter vsel{$&previous} dc = 0
  end

  let loop = 1
  dowhile loop < 5
    destroy all
    alter vi{$&loop} ac = 1
    ac dec 20 1k 2g
    set voltage_run = $curplot
    alter vi{$&loop} ac = 0
    alter ii{$&loop} ac = 1
    ac dec 20 1k 2g
    alter ii{$&loop} ac = 0

    let vv = {$voltage_run}.v(px{$&loop})
    let vi = {$voltage_run}.i(vi{$&loop})
    let iv = v(px{$&loop})
    let ii = i(vi{$&loop})
    let loop_gain = -1/(1-1/(2*(vi*iv-vv*ii)+vv+ii))
    let magnitude = db(loop_gain)
    let phase = 180/pi*cph(loop_gain)
    meas ac crossing when magnitude=0 fall=1
    meas ac crossing_phase find phase when magnitude=0 fall=1
    meas ac dc_phase find phase at=1k
    let pm = 180 + crossing_phase
    let crossing_mhz = crossing / 1e6
    echo "pm_deg = $&pm"
    echo "loop a$&loop code $&code: margin $&pm deg, crossing $&crossing_mhz MHz, phase at 1 kHz $&dc_phase deg"
    let loop = loop + 1
  end
  let code = code + 1
end
.endc
.end
