embvga stability bench
* -----------------------------------------------------------------------------
* stability.sp    loop gain of A1 to A4 at every code
* -----------------------------------------------------------------------------
* Written by scripts/stability_deck.py. Edit the script, not this file.
*
* The A3 and A4 loops are broken at out and ao around vga_core itself, so
* they see the extracted core once it is drawn. A1 and A2 sit inside the
* core, so a second channel runs on vga_core_probe, a copy of
* spice/vga_core.spice with their outputs brought out. The two channels
* share only ideal sources, so each ac run measures one loop in each.
* Loop gain follows Tian: a voltage and a current injection at the same
* point, each in its own ac run. Phase margin is 180 deg plus the
* loop-gain phase at the unity crossing.

.include "spice/vga_channel.spice"
.include "benches/fixture/wiring.sp"

vdd   vdd   0     {vdd}
.include "benches/fixture/references.sp"
vsrc  src   0     dc 0.50
rsrc  src   in    50

* references, load and source of the inner channel
rcm_inner vcms vcm_inner 100
rocm_inner vocms vocm_inner 100
rglo_inner vglos vg_lo_inner 100
rghi_inner vghis vg_hi_inner 100
rload_inner out_inner 0 10k
cload_inner out_inner 0 2p
rsrc_inner src in_inner 50

* select drivers, code 0 to start
.include "benches/fixture/code0.sp"

* A3 and A4 loops around vga_core
.subckt vga_channel_outer in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd vss out_drive ao_drive ao
xcore in vgc vg2 ao an dn dp out vocm vcm ib1 ib2 vdd vss vga_core
xa3 dp dn out_drive ib3 vdd vss vga_opamp
xa4 vcm an ao_drive ib4 vdd vss vga_opamp
xtaps vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vgc vg2 vdd vss vga_tap_string
xbias ib1 ib2 ib3 ib4 vdd vss vga_bias
.ends vga_channel_outer

* A1 and A2 loops in a probe copy of vga_core
.subckt vga_core_probe in g1 g2 ao an dn dp out vocm body ib1 ib2 vdd vss o1_drive o1 o2_drive o2
xpair in g1 g2 s1 s2 o1 o2 dn dp out vocm an ao body vdd vss vga_triode_pair
xa1 ao s1 o1_drive ib1 vdd vss vga_opamp
xa2 ao s2 o2_drive ib2 vdd vss vga_opamp
xc8 an ao sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends vga_core_probe

.subckt vga_channel_inner in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd vss o1_drive o1 o2_drive o2
xcore in vgc vg2 ao an dn dp out vocm vcm ib1 ib2 vdd vss o1_drive o1 o2_drive o2 vga_core_probe
xa3 dp dn out ib3 vdd vss vga_opamp
xa4 vcm an ao ib4 vdd vss vga_opamp
xtaps vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vgc vg2 vdd vss vga_tap_string
xbias ib1 ib2 ib3 ib4 vdd vss vga_bias
.ends vga_channel_inner

* channels and loop probes
xouter in out vcm vocm vg_lo vg_hi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 px3 px4 ao vga_channel_outer
xwire_outer in out vcm xouter.vgc xouter.vg2 ao xouter.an xouter.dn xouter.dp 0 vga_channel_wiring
xinner in_inner out_inner vcm_inner vocm_inner vg_lo_inner vg_hi_inner sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 vdd 0 px1 o1_inner px2 o2_inner vga_channel_inner
xwire_inner in_inner out_inner vcm_inner xinner.vgc xinner.vg2 xinner.ao xinner.an xinner.dn xinner.dp 0 vga_channel_wiring
vi1   px1 o1_inner  dc 0 ac 0
ii1   0   px1  dc 0 ac 0
vi2   px2 o2_inner  dc 0 ac 0
ii2   0   px2  dc 0 ac 0
vi3   px3 out  dc 0 ac 0
ii3   0   px3  dc 0 ac 0
vi4   px4 ao  dc 0 ac 0
ii4   0   px4  dc 0 ac 0

.control
set num_threads=1
* KLU and noopiter left all 220 printed figures unchanged at tt in two thirds
* of the time.
option klu noopiter
save v(px1) v(px2) v(px3) v(px4) vi1#branch vi2#branch vi3#branch vi4#branch
let high = @vdd[dc]
let code = 0
dowhile code < 11
  if code > 0
    alter vsel{$&code} dc = $&high
    let previous = code - 1
    alter vsel{$&previous} dc = 0
  end

  * loops 1 and 3, then 2 and 4, one in each channel
  let pair = 1
  dowhile pair < 3
    destroy all
    let outer = pair + 2
    alter vi{$&pair} ac = 1
    alter vi{$&outer} ac = 1
    ac dec 20 1k 2g
    set voltage_run = $curplot
    alter vi{$&pair} ac = 0
    alter vi{$&outer} ac = 0
    alter ii{$&pair} ac = 1
    alter ii{$&outer} ac = 1
    ac dec 20 1k 2g
    alter ii{$&pair} ac = 0
    alter ii{$&outer} ac = 0

    let loop = pair
    dowhile loop < 5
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
      let loop = loop + 2
    end
    let pair = pair + 1
  end
  let code = code + 1
end
.endc
.end
