* ============================================================================
*  measure.spice      tone figures of a chain record
* ============================================================================
* Included after envelope.spice, in the same uniform record.

.control

* ----------------------------------------------------------------------------
*  Enable and flag
* ----------------------------------------------------------------------------
let v_half   = mean(v(vdd))/2
let t_enable = -1
let t_valid  = -1
meas tran t_enable when v(en)=$&v_half rise=1
meas tran t_valid  when v(tone_valid)=$&v_half rise=1

* ----------------------------------------------------------------------------
*  Harmonics over the last two periods
* ----------------------------------------------------------------------------
* fourier takes the last period of its fundamental, so 5 MHz spans two tone
* periods and the tone, HD2 and HD3 sit in bins 2, 4 and 6.
set nfreqs       = 7
set fourgridsize = 1000
let vout = v(outp) - v(outn)
fourier 5e6 vout
let harmonic       = fourier11[1]
let amplitude_mvpp = 2000*harmonic[2]
let hd2_dbc        = 20*log10(harmonic[4]/harmonic[2])
let hd3_dbc        = 20*log10(harmonic[6]/harmonic[2])

* ----------------------------------------------------------------------------
*  Supply power over the last microsecond
* ----------------------------------------------------------------------------
* The sequencer runs in Icarus and draws nothing here. The chain bench's
* post script adds its kit-cell share and prints power_mw.
let t_power = t_stop - 1u
meas tran supply_current avg i(vdd) from=$&t_power to=$&t_stop
let power_mw = -1000*supply_current*mean(v(vdd))

* ----------------------------------------------------------------------------
*  Figures
* ----------------------------------------------------------------------------
if record_ok = 0
  echo "measure: record ends at $&t_stop s, short of $&record_end s"
else
  echo "amplitude_mvpp = $&amplitude_mvpp"
  echo "hd2_dbc = $&hd2_dbc"
  echo "hd3_dbc = $&hd3_dbc"
  echo "macro_power_mw = $&power_mw"
  echo "drift_pct = $&drift_pct"
  if t_enable < 0
    echo "measure: no rising enable in the record"
  else
    if settled = 1
      let settle_us = ((settle_cycle + 1)*tone_period - t_enable)/1u
      echo "settle_us = $&settle_us"
    else
      echo "measure: amplitude not settled within the record"
    end
    if t_valid < 0
      echo "measure: tone_valid never rises"
    else
      let valid_us        = (t_valid - t_enable)/1u
      let valid_cycle     = floor(t_valid/tone_period)
      let valid_error_pct = 100*abs(cycle_mvpp[valid_cycle]/final_mvpp - 1)
      echo "valid_us = $&valid_us"
      echo "valid_error_pct = $&valid_error_pct"
    end
  end
end

.endc
