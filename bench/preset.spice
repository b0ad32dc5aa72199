liftone preset bench
* ============================================================================
*  preset.spice      settled tone with the trim held at its middle
* ============================================================================
* The loop amplifier steers a fixed half of itrim here, so the amplitude is
* what the master alone sets.

.include ip/liftone.spice
.include rtl/liftone_seq_cosim.spice

* ----------------------------------------------------------------------------
*  Macro from power-down, enabled at 0.2 us
* ----------------------------------------------------------------------------
.include bench/harness.spice
ven    en     0 pwl(0 0 0.2u 0 0.21u {vdd})

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
.save v(outp) v(outn) v(en) v(tone_valid) v(vdd) i(vdd) v(xdut.isum)
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
.save v(xdut.o4p) v(xdut.o4n) v(xdut.o5p) v(xdut.o5n) v(xdut.o6p) v(xdut.o6n)
.save v(xdut.cm1) v(xdut.vcm)
.save v(xdut.x1.tail) v(xdut.x2.tail) v(xdut.x3.tail) v(xdut.x4.tail)
.save v(xdut.x5.tail) v(xdut.x6.tail) v(xdut.x7.tail)
.tran 0.2n 4u 0 0.2n

.control
set num_threads=1
set record_end = 4e-6
set grid_step = 0.2e-9
set window_start = 0
set window_end = 4e-6
run

* Stage 1 common mode over the last microsecond
meas tran stage1_cm avg v(xdut.cm1) from=3u to=4u
meas tran vcm_avg avg v(xdut.vcm) from=3u to=4u
let stage1_cm_error_mv = 1000*(stage1_cm - vcm_avg)
echo "stage1_cm_error_mv = $&stage1_cm_error_mv"

foreach tail xdut.x1.tail xdut.x2.tail xdut.x3.tail xdut.x4.tail xdut.x5.tail xdut.x6.tail xdut.x7.tail
  let tail_vds = -1
  meas tran tail_vds avg v($tail) from=3u to=4u
  echo "tail_vds_v = $&tail_vds"
end
.endc

.include bench/envelope.spice
.include bench/settle.spice

.control
let preset_mvpp = final_mvpp
echo "preset_mvpp = $&preset_mvpp"

* Harmonics and power over the last two periods and the last microsecond
set nfreqs       = 7
set fourgridsize = 1000
let vout = v(outp) - v(outn)
fourier 5e6 vout
let harmonic = fourier11[1]
let hd2_dbc  = 20*log10(harmonic[4]/harmonic[2])
let hd3_dbc  = 20*log10(harmonic[6]/harmonic[2])
meas tran supply_current avg i(vdd) from=3u to=4u
let power_mw = -1000*supply_current*mean(v(vdd))
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
echo "power_mw = $&power_mw"

* Fundamental at every stage output, differential peak
setplot tran1
let stage1 = v(xdut.o1p) - v(xdut.o1n)
let stage2 = v(xdut.o2p) - v(xdut.o2n)
let stage3 = v(xdut.o3p) - v(xdut.o3n)
let stage4 = v(xdut.o4p) - v(xdut.o4n)
let stage5 = v(xdut.o5p) - v(xdut.o5n)
let stage6 = v(xdut.o6p) - v(xdut.o6n)
fourier 10e6 stage1 stage2 stage3 stage4 stage5 stage6
let stage1_mv = 1000*fourier21[1][1]
let stage2_mv = 1000*fourier22[1][1]
let stage3_mv = 1000*fourier23[1][1]
let stage4_mv = 1000*fourier24[1][1]
let stage5_mv = 1000*fourier25[1][1]
let stage6_mv = 1000*fourier26[1][1]
echo "stage1_mv = $&stage1_mv"
echo "stage2_mv = $&stage2_mv"
echo "stage3_mv = $&stage3_mv"
echo "stage4_mv = $&stage4_mv"
echo "stage5_mv = $&stage5_mv"
echo "stage6_mv = $&stage6_mv"
.endc
.end
