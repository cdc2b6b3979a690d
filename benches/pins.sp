* DASLA pin interface: output and input impedance, output edges and IREF
.include $ROOT/spice/dasla.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/code32.sp

* SOURCE DRIVE
* vac carries the AC of the impedance runs, edrive the transient pattern. The
* pattern is normalised to 500 mVpp at the pins: +/-0.01 is 10 mVpp.
vac drive drive_pattern dc 0 ac 1
edrive drive_pattern 0 pattern 0 1
vpattern pattern 0 pwl(0 -0.01 1n -0.01 1.05n 0.01 3n 0.01 3.05n -0.01 5n -0.01 5.05n 0.01
+ 7n 0.01 7.05n -0.01 9.5n -0.01 9.55n -0.5 11n -0.5 11.05n 0.5 13n 0.5 13.05n -0.5)

* OUTPUT IMPEDANCE PROBE
iout OUTP OUTN dc 0 ac 0

.csparam supply = {vdd}

.control
let pin_target = 0.5

* OPERATING POINT
op
let out_cm_v = (v(OUTP) + v(OUTN)) / 2
let iref_v = v(IREF)
echo "out_cm_v = $&out_cm_v"
echo "iref_v = $&iref_v"

* INPUT IMPEDANCE
* The pin current is read on the 50 ohm source resistors. The capacitance is
* the differential one, between INP and INN, at the half data rate.
ac dec 20 1e6 1e10
let pins = v(INP) - v(INN)
let current = ((v(sp) - v(INP)) - (v(sn) - v(INN))) / 100
let zin = pins / current
let rin = real(zin)
let cin = imag(1 / zin) / (2 * pi * frequency)
meas ac rin_low find rin at=1e6
let in_rdiff_ohm = rin_low
meas ac cin_at find cin at=1.25e9
let in_cdiff_ff = cin_at * 1e15
echo "in_rdiff_ohm = $&in_rdiff_ohm"
echo "in_cdiff_ff = $&in_cdiff_ff"

* OUTPUT IMPEDANCE
* iout pushes 1 A of AC from OUTP to OUTN with the input source quiet, so the
* differential output impedance is v(OUTN) - v(OUTP). The 50 fF loads are
* 3 Mohm at 1 MHz.
alter vac acmag = 0
alter iout acmag = 1
ac lin 1 1e6 1e6
let out_zdiff_ohm = mag(v(OUTN) - v(OUTP))
echo "out_zdiff_ohm = $&out_zdiff_ohm"
alter iout acmag = 0
alter vac acmag = 1

* INPUT RESISTANCE DURING CALIBRATION
* CAL_SHORT high opens the series switches, and the pins see the terminations.
alter vshort dc = $&supply
ac lin 1 1e6 1e6
let zin_cal = (v(INP) - v(INN)) / (((v(sp) - v(INP)) - (v(sn) - v(INN))) / 100)
let in_rdiff_cal_ohm = real(zin_cal)
echo "in_rdiff_cal_ohm = $&in_rdiff_cal_ohm"
alter vshort dc = 0

* IREF
* 100 uA and 10% either side, for the pin's incremental resistance.
dc iref 90u 110u 10u
let iref_lo_v = v(IREF)[0]
let iref_hi_v = v(IREF)[2]
let iref_r_ohm = (iref_hi_v - iref_lo_v) / 20u
echo "iref_lo_v = $&iref_lo_v"
echo "iref_hi_v = $&iref_hi_v"
echo "iref_r_ohm = $&iref_r_ohm"

* OUTPUT EDGES
* Two edges each way at 10 mVpp and at 500 mVpp at the pins, 30 ps source
* edges. The second edge of each pair is measured between the settled levels
* before and after it.
source $ROOT/benches/control/pin_ratio.ngs
save OUTP OUTN
tran 2p 15n 0 5p
let out = v(OUTP) - v(OUTN)
foreach level 10 500
  let edge_rise = 5n
  if $level eq 500
    let edge_rise = 11n
  end
  let edge_fall = edge_rise + 2n
  let before_from = edge_rise - 0.8n
  let before_to = edge_rise - 0.1n
  let high_from = edge_fall - 0.8n
  let high_to = edge_fall - 0.1n
  let after_from = edge_fall + 1.2n
  let after_to = edge_fall + 1.9n
  meas tran low_before avg out from=$&before_from to=$&before_to
  meas tran high_level avg out from=$&high_from to=$&high_to
  meas tran low_after avg out from=$&after_from to=$&after_to
  let rise20 = low_before + 0.2 * (high_level - low_before)
  let rise80 = low_before + 0.8 * (high_level - low_before)
  let fall80 = low_after + 0.8 * (high_level - low_after)
  let fall20 = low_after + 0.2 * (high_level - low_after)
  meas tran t_r20 when out = $&rise20 rise=1 from=$&edge_rise
  meas tran t_r80 when out = $&rise80 rise=1 from=$&edge_rise
  meas tran t_f80 when out = $&fall80 fall=1 from=$&edge_fall
  meas tran t_f20 when out = $&fall20 fall=1 from=$&edge_fall
  let rise_ps = (t_r80 - t_r20) * 1e12
  let fall_ps = (t_f20 - t_f80) * 1e12
  echo "rise_{$level}mv_ps = $&rise_ps"
  echo "fall_{$level}mv_ps = $&fall_ps"
end
.endc
.end
