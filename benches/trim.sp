Atril feed-forward trim search
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 supply=1.75 load=0.02 resr=0.01 code=4 ffoff=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* SUPPLY AND REFERENCE
vsup sup 0 dc {supply} ac 1
rsup sup vin 10m
vref0 ref0 0 1.2
rref ref0 vref 1k
* the corner's own input, for the screen
vcorner corner 0 {vdd}

* CONTROLS
* The register's outputs swing to vin, so each trim bit follows vin when it is set.
vctl ctl0 0 0
vffctl ffctl 0 {ffoff*supply}
rffoff ffctl ffoff 1k
rpassoff ctl0 passoff 1k
rtben ctl0 atben 1k
rsel0 ctl0 sel0 1k
rsel1 ctl0 sel1 1k
rrstn ctl0 rstn 1k
etrim0 trimc0 0 vin 0 {bit0}
etrim1 trimc1 0 vin 0 {bit1}
etrim2 trimc2 0 vin 0 {bit2}
rtrim0 trimc0 trim0 1k
rtrim1 trimc1 trim1 1k
rtrim2 trimc2 trim2 1k

xdut vin 0 vout vref atb ffoff passoff atben sel0 sel1 rstn trim0 trim1 trim2 atril_ldo

* OUTPUT CAPACITOR AND LOAD
cout vout cesr 1u
resr cesr 0 {resr}
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={load * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
save vout vin corner
op
let corner_vdd = v(corner)
set corner_vdd = "$&corner_vdd"

* SEARCH
* Every code at 20 mA, 1.75 V and 10 mohm. The ac sweep's points are 10 kHz, 100 kHz and 1 MHz.
setplot const
let search = vector(8)
let index = 0
while index < 8
  alterparam code = $&index
  reset
  ac dec 1 10k 1meg
  let psr = db(v(vout) / v(vin))
  let psr_1mhz = psr[2]
  set run = $curplot
  setplot const
  let search[index] = {$run}.psr_1mhz
  destroy $run
  let index = index + 1
end
let best = 0
let index = 1
while index < 8
  if search[index] < search[best]
    let best = index
  end
  let index = index + 1
end

* PSR ROWS' POINTS WITH THE CHOSEN CODE
alterparam code = $&best
let worst_1mhz = -1000
let worst_10khz = -1000
foreach supply 1.75 1.95
  foreach load 0.001 0.005 0.02
    foreach resr 0.01 0.2
      alterparam supply = $supply
      alterparam load = $load
      alterparam resr = $resr
      reset
      ac dec 1 10k 1meg
      let psr = db(v(vout) / v(vin))
      let psr_1mhz = psr[2]
      let psr_10khz = psr[0]
      set run = $curplot
      setplot const
      let point_1mhz = {$run}.psr_1mhz
      let point_10khz = {$run}.psr_10khz
      destroy $run
      if point_1mhz > worst_1mhz
        let worst_1mhz = point_1mhz
      end
      if point_10khz > worst_10khz
        let worst_10khz = point_10khz
      end
    end
  end
end

* SCREEN WITH THE CHOSEN CODE
* 20 mA, feed-forward off against on at both ESR ends, at the corner's own input as the screen row
* takes it and at the search's 1.75 V
alterparam load = 0.02
let screens = vector(2)
let index = 0
foreach supply $corner_vdd 1.75
  alterparam supply = $supply
  let screens[index] = 1000
  foreach resr 0.01 0.2
    alterparam resr = $resr
    let both = vector(2)
    foreach off 0 1
      alterparam ffoff = $off
      reset
      ac dec 1 10k 1meg
      let psr = db(v(vout) / v(vin))
      let psr_1mhz = psr[2]
      set run = $curplot
      setplot const
      let both[$off] = {$run}.psr_1mhz
      destroy $run
    end
    if both[1] - both[0] < screens[index]
      let screens[index] = both[1] - both[0]
    end
  end
  let index = index + 1
end
alterparam ffoff = 0
let screen = screens[0]
let screen_search = screens[1]

foreach code 0 1 2 3 4 5 6 7
  let value = search[$code]
  echo "psr_code{$code}_db = $&value"
end
let best_psr = search[best]
echo "trim_code = $&best"
echo "psr_search_db = $&best_psr"
echo "psr_1mhz_db = $&worst_1mhz"
echo "psr_10khz_db = $&worst_10khz"
echo "screen_db = $&screen"
echo "screen_search_db = $&screen_search"
.endc
.end
