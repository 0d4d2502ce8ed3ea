* ============================================================================
* amplify_runs.inc            loop gain, noise and summing-node load
* ============================================================================

.csparam vdd_v = {vdd}
.csparam l_tie_v = {l_tie}
.csparam write_spectra = {write_spectra}
.csparam write_loop = {write_loop}

.control
save all

* ---------------------------------------------------------------- results
* Vectors made before the first analysis live in the constant plot and
* survive the many op and ac plots below.
let pm_cm_worst = 1000
let cm_op_mv = 0
let cm_op_p1_mv = 0
let cm_fixed_mv = 0
let level = 0
let bottom_plate = 0
let cm_mv = 0
let mode = 0
let pm = 0
let f_mhz = 0
let t_dc_db = 0
let onoise_uv = 0
let onoise_big_tie_uv = 0
let c_sum_ff = 0
let cu_ff = 0
let pm_dm = 0
let loop_dc_db = 0
let loop_crossover_mhz = 0

* ngspice goes on after a failed analysis and leaves the last good vectors in
* place, so each analysis below is followed by a test of sim_status (1 after a
* failure) that stops the run with an error.
let phase = 2
while phase > 0

  * ------------------------------------------------------------ switch gates
  if phase = 1
    alter vp1     dc = $&vdd_v
    alter vp1b    dc = 0
    alter vp1d    dc = $&vdd_v
    alter vp1db   dc = 0
    alter vp2     dc = 0
    alter vp2b    dc = $&vdd_v
    alter vtrack  dc = 0
    alter vtrackb dc = $&vdd_v
    alter rtap    = 1
    alter rtan    = 1
  end

  * ------------------------------------------------------------ fixed tie
  * For comparison only: the CMFB node tied at VBCM with no search.  Phase 1
  * is left out, since with shorted outputs and a fixed tie its operating
  * point rails and does not converge at every corner.
  if phase = 2
    alter vservo dc = 0
    op
    if $sim_status <> 0
      echo "Error: phase 2 operating point with the fixed tie failed"
      quit 1
    end
    let cm_fixed_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
    echo "phase 2 fixed tie at VBCM: output common mode error $&cm_fixed_mv mV"
  end

  * ------------------------------------------------------------ CMFB level search
  alter vservo dc = 1
  op
  if $sim_status <> 0
    echo "Error: phase $&phase operating point with the searched tie failed"
    quit 1
  end
  let level = v(cmfb_tie)
  let cm_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
  let bottom_plate = v(xarray.csp_bot)
  echo "phase $&phase searched tie $&level V: output common mode error $&cm_mv mV, CS bottom plate $&bottom_plate V"
  if phase = 2
    let cm_op_mv = cm_mv
  end
  if phase = 1
    let cm_op_p1_mv = cm_mv
  end

  * ------------------------------------------------------------ output noise
  * Phase 2 only, from 1 Hz.  The ties are raised to 1e15 H for a second run
  * to show that they add nothing.  The noise bench writes the spectrum of
  * every source for benches/noise_total.py.
  if phase = 2
    noise v(outp,outn) vnoise dec 10 1 1g 1
    if $sim_status <> 0
      echo "Error: phase 2 noise analysis failed"
      quit 1
    end
    let onoise_uv = 1e6*onoise_total
    if write_spectra = 1
      setplot previous
      set filetype = ascii
      write noise_spectra.raw all
    end
    alter ltsp = 1e15
    alter ltsn = 1e15
    alter ltcm = 1e15
    noise v(outp,outn) vnoise dec 10 1 1g
    if $sim_status <> 0
      echo "Error: phase 2 noise analysis with 1e15 H ties failed"
      quit 1
    end
    let onoise_big_tie_uv = 1e6*onoise_total
    alter ltsp = $&l_tie_v
    alter ltsn = $&l_tie_v
    alter ltcm = $&l_tie_v
    echo "phase 2 output noise $&onoise_uv uV rms, $&onoise_big_tie_uv uV rms with 1e15 H ties"
  end

  * ------------------------------------------------------------ summing-node load
  * Phase 1: the capacitance that the summing-node switch sees when it opens,
  * from the imaginary part of the admittance under differential drive.
  if phase = 1
    alter isp acmag = 1
    alter isn acmag = 1
    alter isn acphase = 180
    alter vcu acmag = 1
    ac lin 1 100k 100k
    if $sim_status <> 0
      echo "Error: phase 1 summing-node load analysis failed"
      quit 1
    end
    let c_sum_ff = 1e15*imag(1/v(sp))/(2*pi*100e3)
    let cu_ff = 1e15*abs(imag(i(vcu)))/(2*pi*100e3)
    alter isp acmag = 0
    alter isn acmag = 0
    alter vcu acmag = 0
    echo "phase 1 summing-node load $&c_sum_ff fF, unit capacitor $&cu_ff fF"
  end

  * ------------------------------------------------------------ injections
  * Differential: the n side is driven at 180 degrees.  Common mode: both at 0.
  * Phase 1 holds the summing nodes, so only its common-mode loop is closed.
  let mode = 0
  if phase = 1
    let mode = 1
  end
  while mode < 2
    if mode = 0
      alter vzn acphase = 180
      alter izn acphase = 180
    else
      alter vzn acphase = 0
      alter izn acphase = 0
    end

    alter vzp acmag = 1
    alter vzn acmag = 1
    alter izp acmag = 0
    alter izn acmag = 0
    ac dec 20 100 10g
    if $sim_status <> 0
      echo "Error: phase $&phase loop analysis with voltage injection failed"
      quit 1
    end
    if mode = 0
      let t_voltage = -(v(ota_p) - v(ota_n))/(v(outp) - v(outn))
    else
      let t_voltage = -(v(ota_p) + v(ota_n))/(v(outp) + v(outn))
    end
    set voltage_plot = "$curplot"

    alter vzp acmag = 0
    alter vzn acmag = 0
    alter izp acmag = 1
    alter izn acmag = 1
    ac dec 20 100 10g
    if $sim_status <> 0
      echo "Error: phase $&phase loop analysis with current injection failed"
      quit 1
    end
    if mode = 0
      let i_loop = (i(vzp) - i(vzn))/2
    else
      let i_loop = (i(vzp) + i(vzn))/2
    end
    let t_current = i_loop/(1 - i_loop)
    let t_voltage = {$voltage_plot}.t_voltage
    let t_loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
    let t_db = db(t_loop)
    let t_deg = 180*cph(t_loop)/pi
    if write_loop = 1 & phase = 2 & mode = 0
      set wr_singlescale
      set wr_vecnames
      wrdata loop_gain.dat t_db t_deg
    end
    let t_dc_db = t_db[0]
    meas ac f_cross when t_db=0 fall=last
    meas ac phase_cross find t_deg at=f_cross
    let pm = 180 + phase_cross
    let f_mhz = f_cross/1e6
    if mode = 0
      echo "phase $&phase differential loop: dc $&t_dc_db dB, crossover $&f_mhz MHz, margin $&pm deg"
      if phase = 2
        let pm_dm = pm
        let loop_dc_db = t_dc_db
        let loop_crossover_mhz = f_mhz
      end
    else
      echo "phase $&phase common-mode loop: dc $&t_dc_db dB, crossover $&f_mhz MHz, margin $&pm deg"
      if pm < pm_cm_worst
        let pm_cm_worst = pm
      end
    end
    alter izp acmag = 0
    alter izn acmag = 0
    let mode = mode + 1
  end

  let phase = phase - 1
end

echo "cm_op_mv = $&cm_op_mv"
echo "cm_op_p1_mv = $&cm_op_p1_mv"
echo "onoise_uv = $&onoise_uv"
echo "onoise_big_tie_uv = $&onoise_big_tie_uv"
echo "c_sum_ff = $&c_sum_ff"
echo "cu_ff = $&cu_ff"
echo "pm_dm_deg = $&pm_dm"
echo "loop_dc_db = $&loop_dc_db"
echo "loop_crossover_mhz = $&loop_crossover_mhz"
echo "pm_cm_deg = $&pm_cm_worst"
.endc
