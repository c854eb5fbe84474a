atril_pass operating points
* The gate is set from an ideal source referred to vin, and out is held at 1.4 V by an ideal
* source. Both are for this block check only and never stand in the regulator.

.csparam vnominal = {vdd}

* SUPPLY AND CONTROL
vsupply supply 0 {vdd}
rsupply supply vin 10m
vcontrol control 0 dc 0
rcontrol control pass_off 1k

* GATE DRIVE
vsg vin drive dc 1 ac 1
rdrive drive gate 1m

* OUTPUT
vout out 0 1.4

xdut vin 0 gate out fb pass_off atril_pass

.control
set num_threads=1
let loads = vector(3)
let loads[0] = 1m
let loads[1] = 5m
let loads[2] = 20m
let inputs = vector(3)
let inputs[0] = vnominal
let inputs[1] = 1.75
let inputs[2] = 1.95

* ON STATE
let k = 0
while k < 3
  let vin = inputs[k]
  if k = 0
    set tag = "vdd"
  end
  if k = 1
    set tag = "1p75"
  end
  if k = 2
    set tag = "1p95"
  end
  alter vsupply dc = $&vin

  * Gate sweeps at out = 1.4 V and 10 mV either side; g_ds is taken from the outer two.
  alter vout dc = 1.41
  dc vsg 0.3 1.4 0.002
  set above = "$curplot"
  alter vout dc = 1.39
  dc vsg 0.3 1.4 0.002
  set below = "$curplot"
  alter vout dc = 1.4
  dc vsg 0.3 1.4 0.002
  let gm = deriv(i(vout))
  let gds = ({$below}.i(vout) - {$above}.i(vout)) / 0.02
  let ratio = gds / gm

  let j = 0
  while j < 3
    let target = loads[j]
    if j = 0
      set load = "1ma"
    end
    if j = 1
      set load = "5ma"
    end
    if j = 2
      set load = "20ma"
    end
    meas dc vsg_point when i(vout) = $&target
    meas dc gm_point find gm at = $&vsg_point
    meas dc gds_point find gds at = $&vsg_point
    meas dc ratio_point find ratio at = $&vsg_point
    echo "vsg_{$tag}_{$load} = $&vsg_point"
    let gm_ms = gm_point * 1000
    let gds_ms = gds_point * 1000
    echo "gm_ms_{$tag}_{$load} = $&gm_ms"
    echo "gds_ms_{$tag}_{$load} = $&gds_ms"
    echo "gds_gm_{$tag}_{$load} = $&ratio_point"
    if j = 2
      let vsg_full = vsg_point
    end
    let j = j + 1
  end

  * Gate capacitance at 20 mA with out and vin at AC ground, wire estimate included
  alter vsg dc = $&vsg_full
  ac lin 1 1meg 1meg
  let cgate_pf = imag(i(vsg)) / (2 * pi * 1e6) * 1e12
  let cgate_pf = abs(cgate_pf)
  echo "cgate_pf_{$tag}_20ma = $&cgate_pf"
  let k = k + 1
end

* PASS OFF
* pass_off at vin; the gate is first pulled 1.2 V below vin through 10 kohm to read the switch,
* then left to the switch alone for the leakage.
let vin = inputs[0]
alter vsupply dc = $&vin
alter vcontrol dc = $&vin
alter vsg dc = 1.2
alter rdrive resistance = 10k
op
let ron = (v(vin) - v(gate)) / -i(vsg)
echo "switch_ohm = $&ron"

alter rdrive resistance = 1e12
let k = 0
while k < 3
  let vin = inputs[k]
  if k = 0
    set tag = "vdd"
  end
  if k = 1
    set tag = "1p75"
  end
  if k = 2
    set tag = "1p95"
  end
  alter vsupply dc = $&vin
  alter vcontrol dc = $&vin
  op
  let gate_mv = (v(vin) - v(gate)) * 1000
  let leak_na = -i(vsupply) * 1e9
  echo "off_gate_drop_mv_{$tag} = $&gate_mv"
  echo "off_leak_na_{$tag} = $&leak_na"
  if k = 0
    let divider_ua = (-i(vsupply) - i(vout)) * 1e6
    let fb_ratio = v(fb) / v(out)
    echo "divider_ua = $&divider_ua"
    echo "fb_ratio = $&fb_ratio"
  end
  let k = k + 1
end
.endc
.end
