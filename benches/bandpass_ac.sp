ravask bandpass_ac: band-pass corners from env to inp
* ----------------------------------------------------------------------------
* bandpass_ac.sp    high-pass time constant and carrier rejection
* ----------------------------------------------------------------------------

*--------------------------------------------------------------
* supply, bias and drive
*--------------------------------------------------------------
Vdd     vdd      0        {vdd}
Ifloor  vdd      ib_bp    1u
Vclamp  clamp    0        0
Vvm     vm       0        0.9

* env from the detector's output resistance at full carrier, about 2 kOhm
Venv    drive    0        dc 0.9 ac 1
Renv    drive    env      2k

*--------------------------------------------------------------
* cell and its comparator load
*--------------------------------------------------------------
Xfilter vdd 0 env clamp vm inp ib_bp bandpass
* the comparator's input pole, R_f into C_f
Rpole   inp      inpf     160k
Cpole   inpf     0        0.19p

.control
set num_threads=1
save v(inp) v(env)
ac dec 50 1k 100meg
let gain = mag(v(inp) / v(env))

* pass band, high-pass corner and carrier rejection
meas ac peak max gain
let corner_level = peak / sqrt(2)
meas ac f_high_pass when gain=corner_level rise=1
meas ac carrier find gain at=13.56meg
meas ac at_1mhz find gain at=1meg
let hp_tau_us = 1e6 / (2 * pi * f_high_pass)
let carrier_db = 20 * log10(carrier)
let gain_1mhz = at_1mhz
echo "hp_tau_us = $&hp_tau_us"
echo "carrier_db = $&carrier_db"
echo "gain_1mhz = $&gain_1mhz"
echo "peak_gain = $&peak"
.endc
.end
