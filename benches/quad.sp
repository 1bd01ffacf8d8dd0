WHELM quadrature at 1.895 GHz, band code and Vtune found in the deck

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
* The search starts at the nominal code. The final run sets every step to
* the Vtune it found.
.param code   = 3
.param vstep1 = 0.2
.param vstep2 = 0.5
.param vstep3 = 0.75
.param vstep4 = 1.0
.param vstep5 = 1.2
.param vstep6 = 1.4
.param vstep7 = 1.6

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}
Vbench  vbench  0       {vdd}

* ============================================================================
* Macro and its loads
* ============================================================================
Xdut    vdd 0 iref en vtune b0 b1 b2 lo_ip lo_in lo_qp lo_qn whelm

Xref    iref   vbench         iref_sink
Xmix_i  lo_ip  lo_in  vbench  mixer_pair
Xmix_q  lo_qp  lo_qn  vbench  mixer_pair

* loop-filter resistance, Vtune staircase
* Holds of 22 ns, then 15 ns. The control block measures the last 12 ns of
* each, so keep its step ends equal to these. Keep every corner 5 ps off the
* 10 ps grid of the noise source, because nearly coincident breakpoints can
* collapse the time step.
Vtset   vtset   0       pwl(0 {vstep1}
+                           22.005n {vstep1}  22.105n {vstep2}  37.005n {vstep2}  37.105n {vstep3}
+                           52.005n {vstep3}  52.105n {vstep4}  67.005n {vstep4}  67.105n {vstep5}
+                           82.005n {vstep5}  82.105n {vstep6}  97.005n {vstep6}  97.105n {vstep7})
Rtune   vtset   vtune   1k

* band code and enable, CMOS levels through 1 kOhm
* Enable is high from the operating point, so every run starts with the bias
* settled and the wake-up stays with the wake bench.
Vb0     b0set   0       {vdd * (code - 2 * floor(code / 2))}
Vb1     b1set   0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2     b2set   0       {vdd * floor(code / 4)}
Rb0     b0set   b0      1k
Rb1     b1set   b1      1k
Rb2     b2set   b2      1k
Ven     enset   0       {vdd}
Ren     enset   en      1k

* tank noise start, 4.4 uA rms in 10 ps samples (19.7 pA/rtHz from start_noise at tt)
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 10p 0 4.4u 0)

* ============================================================================
* Run
* ============================================================================
* Vectors do not survive reset, so the search state is carried in shell
* variables. $& prints six digits, so frequencies are carried in MHz.
.control
set target  = 1895
set code    = 3
set bottom  = 0
set top     = 6
set stairs  = 0
set found   = 0
set failed  = 0
set reason  = none
set nominal = 0

* ----------------------------------------------------------------------------
* Staircases, one band code each
* ----------------------------------------------------------------------------
* Steps are closer where the tuning curve bends. A staircase runs over grid
* points bottom to top, and later holds repeat the top point.
while ($stairs < 3) & ($found = 0) & ($failed = 0)
  compose grid values 0.2 0.5 0.75 1.0 1.2 1.4 1.6
  alterparam code = $code
  let k = 0
  while k < 7
    let point = $bottom + k
    if point > $top
      let point = $top
    end
    let value = grid[point]
    let index = k + 1
    set index = "$&index"
    set value = "$&value"
    alterparam vstep$index = $value
    let k = k + 1
  end
  let steps = $top - $bottom + 1
  let stop  = 22n + 15n * (steps - 1)
  reset
  save v(xdut.tank_p) v(xdut.tank_n)
  tran 2p $&stop 0 4p

  compose grid values 0.2 0.5 0.75 1.0 1.2 1.4 1.6
  let steps  = $top - $bottom + 1
  let vsteps = vector(steps)
  let fsteps = vector(steps)
  let ends   = 22n + 15n * vector(steps)
  let tank   = v(xdut.tank_p) - v(xdut.tank_n)
  let k = 0
  while k < steps
    let vsteps[k] = grid[$bottom + k]
    let k = k + 1
  end

  * first window opens 4 ns after the tank reaches 0.5 V
  * A failed meas keeps its old value, so every result is preset and checked.
  let grown = -1
  meas tran grown when tank=0.5 rise=1 > /dev/null
  if grown < 0
    set failed = 1
    set reason = no_oscillation
  end
  let opening = grown + 4n

  * 20 periods in the last 12 ns of each hold
  let k = 0
  while (k < steps) & ($failed = 0)
    let window_end   = ends[k]
    let window_start = window_end - 12n
    if window_start < opening
      let window_start = opening
    end
    let first = -1
    let last  = -1
    meas tran first when tank=0 rise=1  from=$&window_start > /dev/null
    meas tran last  when tank=0 rise=21 from=$&window_start > /dev/null
    if (first < 0) | (last < 0) | (last > window_end)
      set failed = 1
      set reason = short_hold
    else
      let fsteps[k] = 20 / (last - first) / 1e6
    end
    let k = k + 1
  end
  echo search: code $code and Vtune $&vsteps V give $&fsteps MHz

  * nominal frequency at 1.0 V, and monotonic tuning
  if $failed = 0
    if $stairs = 0
      let nominal = fsteps[3]
      set nominal = "$&nominal"
    end
    let k = 1
    while k < steps
      if fsteps[k] <= fsteps[k - 1]
        set failed = 1
        set reason = not_monotonic
      end
      let k = k + 1
    end
  end

  * bracket, or the next code and its Vtune span
  * A higher code lowers the frequency. Adjacent codes are at most 40 MHz
  * apart, so the next staircase skips the points that cannot reach the
  * target with 50 MHz a code, and a target outside a shortened span fails.
  if $failed = 0
    let low  = fsteps[0]
    let high = fsteps[steps - 1]
    let next = $code
    if $target < low
      let shift = ceil((low - $target) / 30)
      let next  = $code + shift
      let bound = $target + 50 * shift
      let upper = 6
      let k = steps - 1
      while k >= 0
        if fsteps[k] >= bound
          let upper = $bottom + k
        end
        let k = k - 1
      end
      if $bottom > 0
        set failed = 1
        set reason = code_spacing
      end
      set bottom = 0
      set top    = "$&upper"
    else
      if $target > high
        let shift = ceil(($target - high) / 30)
        let next  = $code - shift
        let bound = $target - 50 * shift
        let lower = 0
        let k = 0
        while k < steps
          if fsteps[k] <= bound
            let lower = $bottom + k
          end
          let k = k + 1
        end
        if $top < 6
          set failed = 1
          set reason = code_spacing
        end
        set bottom = "$&lower"
        set top    = 6
      else
        let k = 1
        while fsteps[k] < $target
          let k = k + 1
        end
        let vlow  = vsteps[k - 1]
        let flow  = fsteps[k - 1]
        let vhigh = vsteps[k]
        let fhigh = fsteps[k]
        set vlow  = "$&vlow"
        set flow  = "$&flow"
        set vhigh = "$&vhigh"
        set fhigh = "$&fhigh"
        set found = 1
      end
    end
    if (next < 0) | (next > 7)
      set failed = 1
      set reason = out_of_codes
    end
    set code = "$&next"
  end
  let count = $stairs + 1
  set stairs = "$&count"
end
if ($found = 0) & ($failed = 0)
  set failed = 1
  set reason = no_code_found
end

* ----------------------------------------------------------------------------
* Final runs
* ----------------------------------------------------------------------------
* false-position steps while more than 2.5 MHz off
set finals  = 0
set settled = 0
set vset    = 0
set fmeas   = 0
if $found = 1
  let vset = $vlow + ($vhigh - $vlow) * ($target - $flow) / ($fhigh - $flow)
  set vset = "$&vset"
end
while ($found = 1) & ($finals < 3) & ($settled = 0) & ($failed = 0)
  let k = 1
  while k <= 7
    set index = "$&k"
    alterparam vstep$index = $vset
    let k = k + 1
  end
  reset
  save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n)
  save v(xdut.xquad.drive_p) v(xdut.xquad.drive_n)
  tran 2p 32n 0 4p

  let tank  = v(xdut.tank_p) - v(xdut.tank_n)
  let first = -1
  let last  = -1
  meas tran first when tank=0 rise=1  from=14n > /dev/null
  meas tran last  when tank=0 rise=31 from=14n > /dev/null
  if (first < 0) | (last < 0) | (last > 32n)
    set failed = 1
    set reason = no_oscillation
  else
    let fmeas = 30 / (last - first) / 1e6
    set fmeas = "$&fmeas"
    echo search: final run at code $code and Vtune $vset V gives $fmeas MHz
    if abs($fmeas - $target) <= 2.5
      set settled = 1
    else
      if $fmeas < $target
        set vlow = $vset
        set flow = $fmeas
      else
        set vhigh = $vset
        set fhigh = $fmeas
      end
      let vset = $vlow + ($vhigh - $vlow) * ($target - $flow) / ($fhigh - $flow)
      set vset = "$&vset"
    end
  end
  let count = $finals + 1
  set finals = "$&count"
end

* ----------------------------------------------------------------------------
* Results for the post script
* ----------------------------------------------------------------------------
if ($found = 1) & ($failed = 0)
  write quad.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xquad.drive_p) v(xdut.xquad.drive_n)
  echo "code = $code"               > quad_search.txt
  echo "vtune_v = $vset"           >> quad_search.txt
  echo "f_search_mhz = $fmeas"     >> quad_search.txt
  echo "f_nominal_mhz = $nominal"  >> quad_search.txt
  echo "staircases = $stairs"      >> quad_search.txt
  echo "final_runs = $finals"      >> quad_search.txt
else
  echo "failure = $reason"          > quad_search.txt
  echo search: failed with $reason
end
.endc
.end
