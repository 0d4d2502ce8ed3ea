* segrid booster testbench: booster loops beside the x4 amplification loop
* ============================================================================
* booster.sp                  booster loop margins and bandwidth, x4
* ============================================================================
* Each booster loop is broken at its output by series voltage and shunt
* current injection, as the amplification loop is at the OTA outputs, with
* every other loop closed.  The folding-node pole is read where a booster
* loop's phase has fallen 135 degrees from its low-frequency value, that is
* 45 degrees past the booster's own dominant pole.

.param write_spectra = 0
.param write_loop = 0
.param gain_range = 4
.param cm_offset = 0
.include benches/amplify.inc

.control
save all

* ---------------------------------------------------------------- results
let booster_pm = 1000
let booster_dc = 1000
let booster_low_mhz = 1e6
let booster_high_mhz = 0
let fold_pole_mhz = 1e6
let loop_mhz = 0
let loop_pm = 0
let pm = 0
let f_mhz = 0
let t_dc_db = 0
let t_dc_deg = 0
let fold_deg = 0
let point = 0

* ---------------------------------------------------------------- operating point
op
if $sim_status <> 0
  echo "Error: phase 2 operating point failed"
  quit 1
end

* ---------------------------------------------------------------- injections
* 0: amplification loop, differential.  1 and 2: the boosters of outp and outn.
while point < 3
  if point = 0
    alter vzn acphase = 180
    alter izn acphase = 180
    alter vzp acmag = 1
    alter vzn acmag = 1
  end
  if point = 1
    alter vbkp acmag = 1
  end
  if point = 2
    alter vbkn acmag = 1
  end
  ac dec 40 1k 10g
  if $sim_status <> 0
    echo "Error: loop analysis with voltage injection failed at point $&point"
    quit 1
  end
  if point = 0
    let t_voltage = -(v(ota_p) - v(ota_n))/(v(outp) - v(outn))
  end
  if point = 1
    let t_voltage = -v(boostp)/v(gatep)
  end
  if point = 2
    let t_voltage = -v(boostn)/v(gaten)
  end
  set voltage_plot = "$curplot"

  alter vzp acmag = 0
  alter vzn acmag = 0
  alter vbkp acmag = 0
  alter vbkn acmag = 0
  if point = 0
    alter izp acmag = 1
    alter izn acmag = 1
  end
  if point = 1
    alter ibkp acmag = 1
  end
  if point = 2
    alter ibkn acmag = 1
  end
  ac dec 40 1k 10g
  if $sim_status <> 0
    echo "Error: loop analysis with current injection failed at point $&point"
    quit 1
  end
  if point = 0
    let i_loop = (i(vzp) - i(vzn))/2
  end
  if point = 1
    let i_loop = i(vbkp)
  end
  if point = 2
    let i_loop = i(vbkn)
  end
  alter izp acmag = 0
  alter izn acmag = 0
  alter ibkp acmag = 0
  alter ibkn acmag = 0

  let t_current = i_loop/(1 - i_loop)
  let t_voltage = {$voltage_plot}.t_voltage
  let t_loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
  let t_db = db(t_loop)
  let t_deg = 180*cph(t_loop)/pi
  let t_dc_db = t_db[0]
  let t_dc_deg = t_deg[0]
  let f_cross = -1
  meas ac f_cross when t_db=0 fall=last
  if f_cross < 0
    echo "Error: no crossover at point $&point"
    quit 1
  end
  meas ac phase_cross find t_deg at=f_cross
  let pm = 180 + phase_cross
  let f_mhz = f_cross/1e6
  if point = 0
    let loop_mhz = f_mhz
    let loop_pm = pm
    echo "x4 amplification loop: dc $&t_dc_db dB, crossover $&f_mhz MHz, margin $&pm deg"
  else
    let fold_deg = t_dc_deg - 135
    let f_fold = -1
    meas ac f_fold when t_deg=fold_deg cross=1
    if f_fold < 0
      echo "Error: booster $&point loop phase never falls 135 degrees"
      quit 1
    end
    let fold_mhz = f_fold/1e6
    echo "booster $&point loop: dc $&t_dc_db dB at $&t_dc_deg deg, crossover $&f_mhz MHz, margin $&pm deg, folding pole $&fold_mhz MHz"
    if pm < booster_pm
      let booster_pm = pm
    end
    if t_dc_db < booster_dc
      let booster_dc = t_dc_db
    end
    if f_mhz < booster_low_mhz
      let booster_low_mhz = f_mhz
    end
    if f_mhz > booster_high_mhz
      let booster_high_mhz = f_mhz
    end
    if fold_mhz < fold_pole_mhz
      let fold_pole_mhz = fold_mhz
    end
  end
  let point = point + 1
end

let above_loop = booster_low_mhz/loop_mhz
let below_fold = fold_pole_mhz/booster_high_mhz
echo "booster_pm_deg = $&booster_pm"
echo "booster_dc_db = $&booster_dc"
echo "booster_crossover_mhz = $&booster_low_mhz"
echo "fold_pole_mhz = $&fold_pole_mhz"
echo "loop_x4_crossover_mhz = $&loop_mhz"
echo "loop_x4_pm_deg = $&loop_pm"
echo "booster_over_loop = $&above_loop"
echo "fold_over_booster = $&below_fold"
.endc
.end
