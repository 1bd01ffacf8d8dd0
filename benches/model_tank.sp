WHELM tank cell C-V at every band code

* ============================================================================
* Grid
* ============================================================================
* Each side is held at a quasi-static voltage and measured by a small signal
* at the oscillation frequency. Tank voltages run from swing_low to swing_high
* around vdd, with Vtune at tune_ref.
.param f_ac       = 1.895g
.param swing_low  = -1.0
.param swing_high = 1.0
.param swing_n    = 41
.param tune_ref   = 1.0
.csparam f_ac = {f_ac} swing_low = {swing_low} swing_high = {swing_high} swing_n = {swing_n}
.csparam tune_ref = {tune_ref} vdd = {vdd}

* varactor gate and bank references, set by the model bench from the macro run
.param vb   = {0.72 * vdd}
.param vmid = {0.6 * vdd}

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}
Vtune   vtune   0       {tune_ref}
Vb0     b0      0       0
Vb1     b1      0       0
Vb2     b2      0       0
Vvb     vb      0       {vb}
Vvmid   vmid    0       {vmid}
Vbypass bypass_n 0      {vdd}

* ============================================================================
* Tank cell
* ============================================================================
* Both sides move together, so each point measures one side at one voltage.
Vp      tank_p  0       dc {vdd} ac 1
Vn      tank_n  0       dc {vdd} ac 1
Xdut    tank_p tank_n vtune b0 b1 b2 vb vmid bypass_n vdd 0 whelm_tank

* ============================================================================
* Run
* ============================================================================
* Each line of model_tank.txt is: tank, code, Vtune, tank voltage, C (fF), G (uS).
* The rows go to their own file, where no solver note can split them.
.control
echo code vtune volts c_ff g_us > model_tank.txt
let omega = 2 * pi * f_ac
let swing_step = (swing_high - swing_low) / (swing_n - 1)

* every band code
let code = 0
while code < 8
  let bit0 = vdd * (code - 2 * floor(code / 2))
  let bit1 = vdd * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = vdd * floor(code / 4)
  alter Vb0 dc = $&bit0
  alter Vb1 dc = $&bit1
  alter Vb2 dc = $&bit2
  let k = 0
  while k < swing_n
    let vs = vdd + swing_low + k * swing_step
    alter Vp dc = $&vs
    alter Vn dc = $&vs
    ac lin 1 $&f_ac $&f_ac
    let c_ff = imag(-i(Vp)) / omega * 1e15
    let g_us = real(-i(Vp)) * 1e6
    echo tank $&code $&tune_ref $&vs $&c_ff $&g_us >> model_tank.txt
    destroy ac1
    let k = k + 1
  end
  let code = code + 1
end
.endc
.end
