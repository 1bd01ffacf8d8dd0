WHELM quadrature at 1.895 GHz, band code and Vtune found in one transient

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
.param code  = 3
.param vtune = 0.4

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

* loop-filter resistance, moved by the search
Vtset   vtset   0       dc {vtune}
Rtune   vtset   vtune   1k

* band code and enable, CMOS levels through 1 kOhm
* Enable is high from the operating point, so every run starts with the bias
* settled and the wake-up stays with the wake bench.
Vb0     b0set   0       dc {vdd * (code - 2 * floor(code / 2))}
Vb1     b1set   0       dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2     b2set   0       dc {vdd * floor(code / 4)}
Rb0     b0set   b0      1k
Rb1     b1set   b1      1k
Rb2     b2set   b2      1k
Ven     enset   0       {vdd}
Ren     enset   en      1k

* tank noise start, 4.4 uA rms in 10 ps samples (19.7 pA/rtHz from start_noise at tt)
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 10p 0 4.4u 0)

* Arm the vbn_core bypass part way up the one-shot's ramp. It then holds the
* tail gate while the tank grows and the search runs, against 108 to 150 ns
* from the foot of the ramp. Unarmed, the growing swing lifts the
* filtered tail gate by up to 8 mV (ss_hot) and moves the I/Q phase by
* 0.02 degree.
.ic v(xdut.xbias.ramp) = 0.73

* Once the search has held its Vtune for the tail gate's settling, a bench
* current charges the ramp to the detector's trip within a few ns, so the
* sample does not idle until the ramp gets there on its own (up to 45 ns).
* The search turns it off at the release. On the nominal sample the I/Q phase
* moved by at most 0.001 degree against a release left to the ramp, at every
* corner.
Irelease 0      xdut.xbias.ramp dc 0

* ============================================================================
* Run
* ============================================================================
* One transient holds the search at each band code. It pauses every
* nanosecond while it searches and moves Vtset by alter, so the sample
* starts and grows once.
* A new band code starts a new transient from its own operating point,
* because a bank node that turns off settles through its holder for tens of
* nanoseconds.
.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n)
save v(xdut.xquad.drive_p) v(xdut.xquad.drive_n) v(xdut.xbias.bypass) v(vdd)

* ----------------------------------------------------------------------------
* Search settings
* ----------------------------------------------------------------------------
* Frequencies are carried in MHz. A resume after the transient has reached
* its end starts it again, so every pause must lie before finish.
*
* The varactor gate reset is closed until the one-shot releases, and its
* loss and switch capacitance hold the frequency 0.06 to 0.09 % above its
* open value (wake bench at the four corners), while the gates relax after
* every move with a 30 ns time constant. The search under the bypass
* therefore aims 0.09 % high and stops within 6 MHz of that, because its
* points still carry part of that relaxation, and a second search after the
* release, where the gates hold their charge and a move acts at once, brings
* the frequency within 1 MHz of 1895 MHz.
let target    = 1895 * 1.0009
let tolerance = 6
let final_target    = 1895
let final_tolerance = 1
let settle    = 0.1
let guess     = 120
let cycles    = 10
let poll      = 1n
let hold      = 3n
let guard     = 5n
let limit     = 90n
let finish    = 120n
let supply    = @vdd[dc]
let half      = supply / 2

* Vectors and the save list do not survive reset, so what a new band code
* carries over is kept in shell variables and the saves are given again.
let start_code = floor((@vb0[dc] + 2 * @vb1[dc] + 4 * @vb2[dc]) / supply + 0.5)
set code    = "$&start_code"
set nominal = -1
set moves   = 0
set shifts  = 0
set shifted = 0
set reason  = none
set runs    = 0
set again   = 1
let vinit   = @vtset[dc]
set vstart  = "$&vinit"

while $again = 1
  set again = 0
  if $runs > 0
    alterparam code = $code
    alterparam vtune = $vstart
    reset
    delete all
    save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n)
    save v(xdut.xquad.drive_p) v(xdut.xquad.drive_n) v(xdut.xbias.bypass) v(vdd)
  end
  alter irelease dc = 0
  let count = $runs + 1
  set runs = "$&count"
  stop when time > 1n
  tran 2p $&finish 0 4p

  * --------------------------------------------------------------------------
  * State of this transient
  * --------------------------------------------------------------------------
  * Stage 0 waits for the tank to grow, stage 1 searches, stage 2 holds
  * Vtune until the bypass releases, stage 3 runs the final window, stage 4
  * ends, and stage 5 asks for a new transient. Stage 6 marks a new point.
  let code    = $code
  let nominal = $nominal
  let moves   = $moves
  let shifts  = $shifts
  let shifted = $shifted
  let vset    = @vtset[dc]
  let stage   = 0
  let failed  = 0
  let swing   = 0
  let polls   = 0
  let fprev   = -1
  let fmeas   = 0
  let points  = 0
  let vlast   = 0
  let flast   = 0
  let vlow    = -1
  let flow    = 0
  let vhigh   = -1
  let fhigh   = 0
  let opening = 0
  let closing = 0
  let moved   = 0
  let fine    = 0
  let due     = 0
  let fine_moves = 0
  let released = -1
  let fired    = 0

  while (stage < 4) & (failed = 0)
    let now = time[length(time) - 1]

    * ------------------------------------------------------------------------
    * Growth
    * ------------------------------------------------------------------------
    * The tank has grown once its swing over the last poll stops rising.
    if stage = 0
      let previous = swing
      let from = now - poll
      let swing = -1
      meas tran swing pp v(xdut.tank_p) from=$&from > /dev/null
      if (swing > 0.1) & (swing < 1.03 * previous)
        let stage = 1
        let polls = 0
        let moved = now
      end

      * the bypass must conduct from the operating point
      let bypass = v(xdut.xbias.bypass)[length(time) - 1]
      if bypass < half
        let failed = 1
        set reason = not_armed
      end
    end

    * ------------------------------------------------------------------------
    * Frequency at the present Vtune
    * ------------------------------------------------------------------------
    * Two periods from 2 ns back, so the window of the second poll after a
    * move starts after it. A point counts once two polls agree.
    if stage = 1
      let polls = polls + 1
      if polls >= 2
        let from  = now - 2n
        let first = -1
        let last  = -1
        meas tran first when v(xdut.tank_p)=v(xdut.tank_n) rise=1 from=$&from > /dev/null
        meas tran last  when v(xdut.tank_p)=v(xdut.tank_n) rise=3 from=$&from > /dev/null
        if (first < 0) | (last <= first)
          let failed = 1
          set reason = no_oscillation
        else
          let fnow = 2 / (last - first) / 1e6
          if (polls >= 3) & (abs(fnow - fprev) < settle)
            let stage = 6
          end
          let fprev = fnow
        end
      end
    end

    * ------------------------------------------------------------------------
    * Next Vtune or band code
    * ------------------------------------------------------------------------
    if stage = 6
      let stage  = 1
      let fmeas  = fnow
      let points = points + 1
      if nominal < 0
        let nominal = fnow
      end
      let stamp = now * 1e9
      echo search: code $&code and Vtune $&vset V give $&fnow MHz at $&stamp ns

      * A point at an end of the range that would need Vtune beyond it is
      * taken only within the final tolerance, so that the code moves on.
      let reach = tolerance
      if (fnow > target) & (vset <= 0.2)
        let reach = final_tolerance
      end
      if (fnow < target) & (vset >= 1.6)
        let reach = final_tolerance
      end
      if abs(fnow - target) <= reach
        let stage = 2
      else
        * bracket, then secant from the last two points
        if fnow < target
          if (vlow < 0) | (vset > vlow)
            let vlow = vset
            let flow = fnow
          end
        else
          if (vhigh < 0) | (vset < vhigh)
            let vhigh = vset
            let fhigh = fnow
          end
        end
        * Points under the bypass still drift as the gates relax, so a secant
        * that turns negative falls back to the guess.
        let gradient = guess
        if points >= 2
          let gradient = (fnow - flast) / (vset - vlast)
          if gradient <= 0
            let gradient = guess
          end
        end
        let vnext = vset + (target - fnow) / gradient
        if (vlow >= 0) & (vhigh >= 0)
          if (vnext <= vlow) | (vnext >= vhigh)
            let vnext = vlow + (vhigh - vlow) * (target - flow) / (fhigh - flow)
          end
        end
        if vnext > 1.6
          let vnext = 1.6
        end
        if vnext < 0.2
          let vnext = 0.2
        end
        let vlast = vset
        let flast = fnow
        let moves = moves + 1

        * A higher code lowers the frequency by 20 to 40 MHz. The next code
        * is one for every 30 MHz missed at the end of the range, and a
        * code that turns back means that no code holds the target.
        let shift = 0
        if (fnow < target) & (vset >= 1.6)
          let shift = -ceil((target - fnow) / 30)
        end
        if (fnow > target) & (vset <= 0.2)
          let shift = ceil((fnow - target) / 30)
        end
        if (shift <> 0) & (failed = 0)
          if shift * shifted < 0
            let failed = 1
            set reason = no_bracket
          end
          let code    = code + shift
          let shifts  = shifts + 1
          let shifted = shift
          if (code < 0) | (code > 7) | (shifts > 3)
            let failed = 1
            set reason = no_code
          end
          if failed = 0
            set code    = "$&code"
            set nominal = "$&nominal"
            set moves   = "$&moves"
            set shifts  = "$&shifts"
            set shifted = "$&shifted"
            set again   = 1
            let stage   = 5
            echo search: band code $code from its own operating point
          end
        end

        if (stage = 1) & (failed = 0)
          if (points >= 6) | (moves >= 12)
            let failed = 1
            set reason = too_many_steps
          else
            alter vtset dc = $&vnext
            let vset  = vnext
            let polls = 0
            let fprev = -1
            let moved = now
          end
        end
      end
    end

    * ------------------------------------------------------------------------
    * Bypass release
    * ------------------------------------------------------------------------
    * The tail gate must have settled under the bypass since the last move.
    * A search that ends too late starts a new transient at its Vtune, which
    * is then found at once.
    if (stage = 2) & (fine = 0) & (fired = 0) & (now >= moved + hold + 1n)
      alter irelease dc = 200u
      let fired = 1
    end
    if (stage = 2) & (fine = 0)
      let bypass = v(xdut.xbias.bypass)[length(time) - 1]
      if bypass < half
        alter irelease dc = 0
        let released = -1
        meas tran released when v(xdut.xbias.bypass)=$&half fall=1 > /dev/null
        if released < 0
          let failed = 1
          set reason = no_release
        else
          if released - moved < hold
            if $runs >= 4
              let failed = 1
              set reason = late_search
            else
              set vstart  = "$&vset"
              set code    = "$&code"
              set nominal = "$&nominal"
              set moves   = "$&moves"
              set shifts  = "$&shifts"
              set shifted = "$&shifted"
              set again   = 1
              let stage   = 5
              echo search: bypass released before the search settled, again at Vtune $vstart V
            end
          else
            let fine  = 1
            let due   = released + 5n
            let vlast = -1
          end
        end
      end
    end

    * ------------------------------------------------------------------------
    * Search after the release
    * ------------------------------------------------------------------------
    * A point is read over the last 1.7 ns, 5 ns after the release, once the
    * reset's step has passed, and 3 ns after a move, once vtune has settled
    * through the loop-filter resistance. The first move takes the guess and
    * later ones the secant of their own points.
    if (stage = 2) & (fine = 1) & (now >= due - 1p)
      let from  = now - 1.7n
      let first = -1
      let last  = -1
      meas tran first when v(xdut.tank_p)=v(xdut.tank_n) rise=1 from=$&from > /dev/null
      meas tran last  when v(xdut.tank_p)=v(xdut.tank_n) rise=3 from=$&from > /dev/null
      if (first < 0) | (last <= first)
        let failed = 1
        set reason = no_oscillation
      else
        let fnow  = 2 / (last - first) / 1e6
        let fmeas = fnow
        echo search: after the release, Vtune $&vset V gives $&fnow MHz
        * Near the flat end of a code the slope can vanish, so the guess
        * stands in for a secant that is not positive, Vtune stays inside
        * 0.2 to 1.6 V, and after four moves any point within 4 MHz is taken.
        let accept = abs(fnow - final_target) <= final_tolerance
        if (fine_moves >= 4) & (abs(fnow - final_target) <= 4)
          let accept = 1
        end
        if accept
          let stage   = 3
          let opening = now
          if opening < released + guard
            let opening = released + guard
          end
          let closing = opening + (cycles + 0.25) / (fmeas * 1e6)
        else
          let slope = guess
          if (vlast >= 0) & (abs(vset - vlast) > 1m)
            let slope = (fnow - flast) / (vset - vlast)
          end
          if slope <= 0
            let slope = guess
          end
          let fine_moves = fine_moves + 1
          if fine_moves > 4
            let failed = 1
            set reason = too_many_steps
          end
          if failed = 0
            let vnext = vset + (final_target - fnow) / slope
            if vnext > 1.6
              let vnext = 1.6
            end
            if vnext < 0.2
              let vnext = 0.2
            end
            let vlast = vset
            let flast = fnow
            alter vtset dc = $&vnext
            let vset  = vnext
            let due   = now + 3n
          end
        end
      end
    end

    * ------------------------------------------------------------------------
    * Final window and next pause
    * ------------------------------------------------------------------------
    if (stage = 3) & (now >= closing)
      let stage = 4
    end
    if (stage < 3) & (now > limit)
      let failed = 1
      if stage = 0
        set reason = no_oscillation
      else
        if stage = 1
          set reason = not_settled
        else
          set reason = no_release
        end
      end
    end
    if (stage < 4) & (failed = 0)
      let next = now + poll
      if (stage = 2) & (fine = 0)
        let next = limit
        if fired = 0
          let next = moved + hold + 1n
        end
      end
      if (stage = 2) & (fine = 1)
        let next = due
      end
      if (stage = 3) & (closing > next)
        let next = closing
      end
      if next >= finish
        let failed = 1
        set reason = not_settled
      else
        delete all
        stop when time > $&next
        if (stage = 2) & (fine = 0)
          stop when v(xdut.xbias.bypass) < $&half
        end
        resume
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Results for the post script
* ----------------------------------------------------------------------------
if failed = 0
  write quad.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xquad.drive_p) v(xdut.xquad.drive_n) v(xdut.xbias.bypass) v(vdd)
  let start = opening * 1e9
  echo "code = $&code"               > quad_search.txt
  echo "vtune_v = $&vset"           >> quad_search.txt
  echo "f_search_mhz = $&fmeas"     >> quad_search.txt
  echo "f_nominal_mhz = $&nominal"  >> quad_search.txt
  echo "search_steps = $&moves"     >> quad_search.txt
  echo "final_start_ns = $&start"   >> quad_search.txt
else
  echo "failure = $reason"           > quad_search.txt
  echo search: failed with $reason
end
.endc
.end
