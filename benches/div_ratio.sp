div_ratio: divider counts with P stepping at the ends of its arrival window

.include $ROOT/spice/divider.spice

.param fck=2.7e9 early=10p late=19.9n
* largest time step, halved by make half-step-div for the convergence record
.param step_ps=10
.csparam tmax={step_ps*1e-12}

vdd VDD 0 pwl(0 0 1n {vdd})
vhalf half 0 {vdd/2}

* reference current from a bench pmos mirror, static controls through kit buffers
iref_src irefm 0 10u
xirefd irefm irefm VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
xirefo iref irefm VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
vpds pds 0 0
xbpd pd pds VDD 0 sg13g2_buf_1
vfss fss 0 0
xbfs fs fss VDD 0 sg13g2_buf_1
vpres pres 0 0
xbpre pre pres VDD 0 sg13g2_buf_1

* bias block and its headers as in the analog top, with the vco's own
* decoupling on VDDB
xbias iref pd fs pre vbp vcp vbn vcn vbt vmid vddd vddb VDD 0 bias
xcdb vddb 0 cap_cmim w=50e-6 l=50e-6 m=1

* tank at 2.7 GHz: common mode and single-ended amplitude of LP and LN from
* settled runs of bias, vco and tank at VCTRL = VDD/2 on band code 2,
* chosen by supply and temperature, which tell the five corners apart
.param tcm_slow_hot=0.583 tamp_slow_hot=0.276
.param tcm_slow_cold=0.558 tamp_slow_cold=0.297
.param tcm_typ=0.698 tamp_typ=0.348
.param tcm_fast_hot=0.842 tamp_fast_hot=0.361
.param tcm_fast_cold=0.824 tamp_fast_cold=0.386
blp lp 0 v = ({vdd} < 1.14 ? (temper > 50 ? tcm_slow_hot + tamp_slow_hot*sin(2*pi*fck*time) : tcm_slow_cold + tamp_slow_cold*sin(2*pi*fck*time))
+ : ({vdd} < 1.26 ? tcm_typ + tamp_typ*sin(2*pi*fck*time)
+ : (temper > 50 ? tcm_fast_hot + tamp_fast_hot*sin(2*pi*fck*time) : tcm_fast_cold + tamp_fast_cold*sin(2*pi*fck*time))))
bln ln 0 v = ({vdd} < 1.14 ? (temper > 50 ? tcm_slow_hot - tamp_slow_hot*sin(2*pi*fck*time) : tcm_slow_cold - tamp_slow_cold*sin(2*pi*fck*time))
+ : ({vdd} < 1.26 ? tcm_typ - tamp_typ*sin(2*pi*fck*time)
+ : (temper > 50 ? tcm_fast_hot - tamp_fast_hot*sin(2*pi*fck*time) : tcm_fast_cold - tamp_fast_cold*sin(2*pi*fck*time))))

* the vco's divider clock buffer on VDDB, with the clock wire of the top
xckbuf lp ln ck vddb 0 ckbuf
xwck ck 0 cparasitic C=6f

* supply ramped from zero, no operating point: reset held while the
* headers and the buffer's coupling capacitors settle, then released at
* 20 ns through a kit buffer
vrst rsti 0 pwl(0 {vdd} 20n {vdd} 20.08n 0)
xbrst rst rsti VDD 0 sg13g2_buf_2

xdut ck p0 p1 p2 p3 p4 p5 rst div vddd 0 divider

* div load: pfd input, pin and modulator clock
xldiv divn div VDD 0 sg13g2_inv_1
cdiv div 0 20f

* P sequence, one step per DIV rising edge: a one-hot shift register
* whose step k is delayed by its arrival time (early or late)
* k:  0   1   2   3   4   5   6   7
* P:  31  32  31  32  31  21  42  31
* at: -   e   e   l   l   e   l   e
adiv [div] [ddiv] adc_div
.model adc_div adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
alow low pull0
.model pull0 d_pulldown(load=0)
as0 low ddiv null null s0 null dff_one
as1 s0 ddiv null null s1 null dff_zero
as2 s1 ddiv null null s2 null dff_zero
as3 s2 ddiv null null s3 null dff_zero
as4 s3 ddiv null null s4 null dff_zero
as5 s4 ddiv null null s5 null dff_zero
as6 s5 ddiv null null s6 null dff_zero
as7 s6 ddiv null null s7 null dff_zero
.model dff_one d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model dff_zero d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
at0 s0 t0 step_e
at1 s1 t1 step_ee
at2 s2 t2 step_el
at3 s3 t3 step_ll
at4 s4 t4 step_le
at5 s5 t5 step_el
at6 s6 t6 step_le
at7 s7 t7 step_ee
.model step_e d_buffer(rise_delay=1p fall_delay={early})
.model step_ee d_buffer(rise_delay={early} fall_delay={early})
.model step_el d_buffer(rise_delay={early} fall_delay={late})
.model step_ll d_buffer(rise_delay={late} fall_delay={late})
.model step_le d_buffer(rise_delay={late} fall_delay={early})
ab0 [t0 t2 t4 t5 t7] b0 or5
ab1 [t0 t2 t4 t6 t7] b1 or5
ab2 [t0 t2 t4 t5 t7] b2 or5
ab3 [t0 t2 t4 t6 t7] b3 or5
ab4 [t0 t2 t4 t5 t7] b4 or5
ab5 [t1 t3 t6] b5 or3
.model or5 d_or(rise_delay=1p fall_delay=1p)
.model or3 d_or(rise_delay=1p fall_delay=1p)
adac [b0 b1 b2 b3 b4 b5] [pa0 pa1 pa2 pa3 pa4 pa5] dac_p
.model dac_p dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* P through kit buffers, as the modulator's output drivers give it
xbp0 p0 pa0 VDD 0 sg13g2_buf_2
xbp1 p1 pa1 VDD 0 sg13g2_buf_2
xbp2 p2 pa2 VDD 0 sg13g2_buf_2
xbp3 p3 pa3 VDD 0 sg13g2_buf_2
xbp4 p4 pa4 VDD 0 sg13g2_buf_2
xbp5 p5 pa5 VDD 0 sg13g2_buf_2

* Trapezoidal steps of at most 10 ps. Gear at 20 ps damped the clock
* receiver at slow_cold, which then ran at its own relaxation rate of about
* 450 MHz and missed every count, and Gear at 5 ps cost twice the CPU.
.option method=trap reltol=1e-3 klu

.control
set num_threads=1
* keep the default trtol, which the XSPICE devices would lower to 1
set xtrtol=7
save v(div) v(p5) v(rst) v(half)
tran 20p 276n 0 $&tmax uic

* div rising edges, one per count: d1 ends the first count after release
meas tran trst when v(rst)=v(half) fall=1
meas tran d1 when v(div)=v(half) rise=1
meas tran d2 when v(div)=v(half) rise=2
meas tran d3 when v(div)=v(half) rise=3
meas tran d4 when v(div)=v(half) rise=4
meas tran d5 when v(div)=v(half) rise=5
meas tran d6 when v(div)=v(half) rise=6
meas tran d7 when v(div)=v(half) rise=7

* arrival of P after the div edge: early step 1, late step 3
meas tran pe when v(p5)=v(half) rise=1
meas tran pl when v(p5)=v(half) rise=2
let p_early_ns = (pe - d1)*1e9
let p_late_ns = (pl - d3)*1e9

* first count from the RST edge, P = 31 until d1
let first_edge_error_ns = (d1 - trst - 95/2.7e9)*1e9

let edges = vector(7)
let edges[0] = d1
let edges[1] = d2
let edges[2] = d3
let edges[3] = d4
let edges[4] = d5
let edges[5] = d6
let edges[6] = d7
let expect = vector(6)
let expect[0] = 96
let expect[1] = 95
let expect[2] = 96
let expect[3] = 95
let expect[4] = 85
let expect[5] = 106

* counts from the exact clock period; a count that is not a whole
* number of cycles is an error as well
let count_errors = 0
let counts_checked = 0
let k = 0
while k < 6
  let cycles = (edges[k+1] - edges[k])*2.7e9
  let whole = floor(cycles + 0.5)
  let wanted = expect[k]
  echo count $&k: $&cycles cycles, $&wanted expected
  if (whole <> wanted) | (abs(cycles - whole) > 0.35)
    let count_errors = count_errors + 1
  end
  let counts_checked = counts_checked + 1
  let k = k + 1
end

print count_errors
print counts_checked
print p_early_ns
print p_late_ns
print first_edge_error_ns
.endc

.end
