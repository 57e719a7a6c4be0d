Output buffer at 2.5 GHz with wire and next-stage load

.param fin=2.5e9
.param amp=0.5

* supplies
vdda_supply vdda 0 {vdd}
vbench_supply vbench 0 {vdd}

* tank drive through the source resistance
vsrc_p src_p 0 dc {vdd} ac 0.5 sin({vdd} {amp} {fin})
vsrc_n src_n 0 dc {vdd} ac 0.5 180 sin({vdd} {-amp} {fin})
rsrc_p src_p inp 25
rsrc_n src_n inn 25

* bias current through a PMOS mirror, as from the bias block
ibias pbias 0 20u
xmirror_diode pbias pbias vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ib pbias vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut vdda 0 ib inp inn out outbuf

* wire as a pi of 50 Ohm and 20 fF, then the next stage
cwire_near out 0 10f
rwire out load 50
cwire_far load 0 10f
cload load 0 80f

.control
set num_threads=1
option method=trap

* estimate the input capacitance per side at the bias point
ac lin 1 2.5e9 2.5e9
let yin = -i(vsrc_p) / v(inp)
let cin_bias_ff = 1e15 * imag(yin) / (2 * pi * 2.5e9)
echo "cin_bias_ff = $&cin_bias_ff"

* run 2.5 GHz at 0.5 V, then 2.4 GHz, 0.3 V and 0.8 V for margin
setplot const
let fins = vector(4)
let amps = vector(4)
let fins[0] = 2.5e9
let fins[1] = 2.4e9
let fins[2] = 2.5e9
let fins[3] = 2.5e9
let amps[0] = 0.5
let amps[1] = 0.5
let amps[2] = 0.3
let amps[3] = 0.8
let duty = vector(4)
let rise = vector(4)
let fall = vector(4)
let idd = vector(4)
let cin = vector(4)
let settle = 16
let cycles = 8
let k = 0
while k < 4
  let fval = fins[k]
  let aval = amps[k]
  alterparam fin = $&fval
  alterparam amp = $&aval
  reset
  let period = 1 / fval
  let tstep = period / 200
  let tstop = period * (settle + cycles + 2)
  let tstart = period * settle
  tran $&tstep $&tstop 0 $&tstep
  let half = v(vdda)[0] / 2
  let low = v(vdda)[0] * 0.2
  let high = v(vdda)[0] * 0.8
  * average the high time over whole cycles from the first rise after settling
  meas tran first_rise when v(out)=$&half rise=1 td=$&tstart
  let hightime = 0
  let n = 0
  while n < cycles
    let tdn = first_rise + n * period - period / 4
    meas tran up_edge when v(out)=$&half rise=1 td=$&tdn
    meas tran down_edge when v(out)=$&half fall=1 td=$&up_edge
    let hightime = hightime + down_edge - up_edge
    let n = n + 1
  end
  let tdn = first_rise + cycles * period - period / 4
  meas tran last_rise when v(out)=$&half rise=1 td=$&tdn
  let measured_period = (last_rise - first_rise) / cycles
  let duty[k] = 100 * hightime / cycles / measured_period
  meas tran rise_start when v(out)=$&low rise=1 td=$&tstart
  meas tran rise_end when v(out)=$&high rise=1 td=$&rise_start
  meas tran fall_start when v(out)=$&high fall=1 td=$&tstart
  meas tran fall_end when v(out)=$&low fall=1 td=$&fall_start
  let rise_time = rise_end - rise_start
  let fall_time = fall_end - fall_start
  let rise[k] = rise_time * 1e12
  let fall[k] = fall_time * 1e12
  meas tran supply_avg avg i(vdda_supply) from=$&first_rise to=$&last_rise
  let idd[k] = -supply_avg * 1e3

  * correlate the drive with the fundamental for the loaded input capacitance
  let omega = 2 * pi * fval
  let iquad = -i(vsrc_p) * cos(omega * time)
  let vphase = (v(inp) - v(vdda)) * sin(omega * time)
  meas tran charge_quad integ iquad from=$&first_rise to=$&last_rise
  meas tran volt_phase integ vphase from=$&first_rise to=$&last_rise
  let cin[k] = 1e15 * charge_quad / (volt_phase * omega)
  let k = k + 1
  setplot const
end

* report figures
let duty_pct = duty[0]
let rise_ps = rise[0]
let fall_ps = fall[0]
let idd_ma = idd[0]
let cin_ff = cin[0]
let duty_pct_2g4 = duty[1]
let duty_pct_0v3 = duty[2]
let duty_pct_0v8 = duty[3]
let rise_ps_0v3 = rise[2]
let fall_ps_0v3 = fall[2]
let idd_ma_0v8 = idd[3]
echo "duty_pct = $&duty_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "idd_ma = $&idd_ma"
echo "cin_ff = $&cin_ff"
echo "duty_pct_2g4 = $&duty_pct_2g4"
echo "duty_pct_0v3 = $&duty_pct_0v3"
echo "duty_pct_0v8 = $&duty_pct_0v8"
echo "rise_ps_0v3 = $&rise_ps_0v3"
echo "fall_ps_0v3 = $&fall_ps_0v3"
echo "idd_ma_0v8 = $&idd_ma_0v8"
.endc
.end
