WHELM coil admittance for its inductance, series loss and self-capacitance

* ============================================================================
* Frequencies
* ============================================================================
* The low frequency leaves the self-capacitance out, so it gives L and Rs.
.param f_low = 1meg
.param f_ac  = 1.895g
.csparam f_low = {f_low} f_ac = {f_ac}

* ============================================================================
* Coil
* ============================================================================
Vdrive  tank    0       dc 0 ac 1
Xcoil   tank    0       whelm_coil

* ============================================================================
* Run
* ============================================================================
* Each line of model_coil.txt is: coil, frequency, real and imaginary admittance (S).
.control
echo frequency y_re y_im > model_coil.txt
ac lin 1 $&f_low $&f_low
let y_re = real(-i(Vdrive))
let y_im = imag(-i(Vdrive))
echo coil $&f_low $&y_re $&y_im >> model_coil.txt
destroy ac1

ac lin 1 $&f_ac $&f_ac
let y_re = real(-i(Vdrive))
let y_im = imag(-i(Vdrive))
echo coil $&f_ac $&y_re $&y_im >> model_coil.txt
.endc
.end
