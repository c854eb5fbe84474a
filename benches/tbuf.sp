atril_tbuf test buffer: loop gain, decode, DC following, off state

* SUPPLY
vdd vsup 0 {vdd}
vidd vsup vin_m 0
rsup vin_m vin 10m

* BIAS
* A unit nfet diode like the one in atril_bias, fed by its own 10 uA.
iref vsup vbn_ref 10u
xmref vbn_ref vbn_ref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vibn vbn_ref vbn 0

* CONTROLS
* Test buffer off for 1 us, then codes 0, 1, 3 and 2 for 8 us each. Code 2 stays on while
* n2 ramps from 0.1 V to VIN - 0.1 V at about 13 mV/us.
ven en_s 0 dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
ren en_s atb_en 1k
vsel0 sel0_s 0 dc 0 pwl(0 0 9u 0 9.001u {vdd} 25u {vdd} 25.001u 0)
rsel0 sel0_s sel0 1k
vsel1 sel1_s 0 dc 0 pwl(0 0 17u 0 17.001u {vdd})
rsel1 sel1_s sel1 1k
vrst rst_s 0 dc 0
rrst rst_s rst_n 1k

* PROBED NODES
* Source resistances: divider 10k || 60k, amplifier output, R_L, vcm follower.
vn0 n0_s 0 dc 1.2
rn0 n0_s n0 8.6k
vn1 n1_s 0 dc 0.95
rn1 n1_s n1 10k
vn2 n2_s 0 dc {vdd-1} pwl(0 {vdd-1} 33u {vdd-1} 35u 0.1 37u 0.1 157u {vdd-0.1})
rn2 n2_s n2 11k
vn3 n3_s 0 dc 0.85
rn3 n3_s n3 2k

* PIN LOAD
cpin atb 0 20p
* Forcing path for the off-state leakage test, open otherwise.
vforce force 0 dc 0.9
rforce force atb 1e12

* LOOP INJECTION
* The loop is broken at the resistor between atb and the input gates. vinj sits across it,
* so the resistor only loads the ideal source and the injection is exactly in series.
vinj xdut.sense atb dc 0 ac 1
iinj 0 xdut.sense dc 0 ac 0

xdut vin 0 atb atb_en sel0 sel1 n0 n1 n2 n3 vbn rst_n atril_tbuf

.control
setplot const
let vdd_v = 0
let nominal = vector(4)
let levels = vector(11)
let follow_worst = 0
let gates = 0
let pm_worst = 1000
let ugf_at_worst = 0
let cap_worst = 0
let leak_low = 0

* ON CURRENT
op
let const.vdd_v = v(vsup)
let const.nominal[0] = 1.2
let const.nominal[1] = 0.95
let const.nominal[2] = v(vsup) - 1
let const.nominal[3] = 0.85
let ion = i(vidd)*1e6
echo "ion_ua = $&ion"

* DECODE AND DC FOLLOWING
* For every code, the DC transfer from each node to atb: about 1 through the gate
* that conducts, about 0 through the others.
foreach code 0 1 2 3
  let s0v = ($code - 2*floor($code/2))*vdd_v
  let s1v = floor($code/2)*vdd_v
  alter vsel0 dc = $&s0v
  alter vsel1 dc = $&s1v
  op
  let err = (v(atb) - v(n$code))*1000
  let const.follow_worst = max(follow_worst, abs(err))
  echo "follow_err_mv_code$code = $&err"
  let const.gates = 0
  foreach node 0 1 2 3
    tf v(atb) vn$node
    if transfer_function > 0.5
      let const.gates = gates + 1
    end
  end
  echo "gates_on_code$code = $&gates"
end
echo "follow_err_mv = $&follow_worst"

* LOOP GAIN
* Middlebrook's double injection at the break, T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv
* from the voltage source and Ti from the current source. Code 2, with n2 stepped over
* the probed nodes' ranges, 0.4 V to 1.3 V and VIN - 0.6 V.
alter vsel0 dc = 0
alter vsel1 dc = $&vdd_v
foreach level 0 1 2 3 4 5 6 7 8 9
  let const.levels[$level] = 0.4 + 0.1*$level
end
let const.levels[10] = vdd_v - 0.6
foreach level 0 1 2 3 4 5 6 7 8 9 10
  let input = levels[$level]
  echo "input_v_level$level = $&input"
  alter vn2 dc = $&input
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 20 10 1g
  let tv = -v(atb)/v(xdut.sense)
  set voltage_plot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10 1g
  let ti = i(vinj)/(1 - i(vinj))
  let tvv = {$voltage_plot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0
  meas ac phase_at_ugf find tph at=ugf
  let pm = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  let low_gain_db = tdb[0]
  echo "pm_deg_level$level = $&pm"
  echo "ugf_mhz_level$level = $&ugf_mhz"
  echo "loop_gain_db_level$level = $&low_gain_db"
  if pm < pm_worst
    let const.pm_worst = pm
    let const.ugf_at_worst = ugf_mhz
  end
end
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_at_worst"
alter vinj acmag = 0
alter iinj acmag = 0
let input = nominal[2]
alter vn2 dc = $&input

* OFF STATE
alter ven dc = 0
op
let ioff = i(vidd)*1e9
let vbn_leak = abs(i(vibn))*1e9
let node_leak = max(max(abs(i(vn0)), abs(i(vn1))), max(abs(i(vn2)), abs(i(vn3))))*1e9
echo "ioff_na = $&ioff"
echo "vbn_off_leak_na = $&vbn_leak"
echo "node_off_leak_na = $&node_leak"

* Node capacitance from the source current at 1 MHz, one node at a time.
foreach node 0 1 2 3
  alter vn$node acmag = 1
  ac lin 1 1meg 1meg
  let cap = abs(imag(i(vn$node)))/(2*pi*1e6)*1e15
  let const.cap_worst = max(cap_worst, cap)
  echo "node_off_cap_ff_n$node = $&cap"
  alter vn$node acmag = 0
end
echo "node_off_cap_ff = $&cap_worst"

* atb forced to either end through 1 ohm draws no current.
alter rforce = 1
alter vforce dc = 0.2
op
let const.leak_low = abs(i(vforce))
let high = vdd_v - 0.2
alter vforce dc = $&high
op
let atb_leak = max(leak_low, abs(i(vforce)))*1e9
echo "atb_off_leak_na = $&atb_leak"
alter rforce = 1e12
alter vforce dc = 0.9

* Pull-down on rst_n, driven to VIN.
alter vrst dc = $&vdd_v
op
let pulldown = -i(vrst)*1e6
echo "rst_pulldown_ua = $&pulldown"
alter vrst dc = 0

* SWITCHING AND INPUT RANGE
* atb is read at the end of each code window. During the ramp the range is the span
* around 0.85 V in which atb stays within 10 mV of n2.
save atb n0 n1 n2 n3
option method=gear
tran 50n 157u
meas tran atb0 find v(atb) at=8.9u
meas tran atb1 find v(atb) at=16.9u
meas tran atb3 find v(atb) at=24.9u
meas tran atb2 find v(atb) at=32.9u
meas tran in0 find v(n0) at=8.9u
meas tran in1 find v(n1) at=16.9u
meas tran in3 find v(n3) at=24.9u
meas tran in2 find v(n2) at=32.9u
let tran_err = max(max(abs(atb0 - in0), abs(atb1 - in1)), max(abs(atb2 - in2), abs(atb3 - in3)))*1000
echo "tran_err_mv = $&tran_err"

let miss = abs(v(atb) - v(n2))
let input = v(n2)
let range_lo = 0.1
let range_hi = input[length(input) - 1]
let k = 0
while k < length(time)
  if time[k] > 36u
    if miss[k] > 0.01
      if input[k] < 0.85
        let range_lo = max(range_lo, input[k])
      else
        let range_hi = min(range_hi, input[k])
      end
    end
  end
  let k = k + 1
end
echo "range_lo_v = $&range_lo"
echo "range_hi_v = $&range_hi"
.endc
.end
