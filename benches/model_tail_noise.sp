WHELM tail current noise with the bias chain and its filter

.include benches/fixture.spice

* ============================================================================
* Frequencies
* ============================================================================
* fm for the phase-noise figure, 2 f_ac for the commutated tail noise, and the
* offsets of the phase-noise curve
.param f_offset = 1meg
.param f_ac     = 1.895g
.csparam f_offset = {f_offset} f_twice = {2 * f_ac}

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}
Vbench  vbench  0       {vdd}
Ven     en      0       {vdd}

* ============================================================================
* Bias and core
* ============================================================================
Xbias   iref en vbn_core vbn_sf vbn_cml vcm vb vmid bypass_n vdd 0 whelm_bias
Xref    iref vbench iref_sink
Cw_vbn_core vbn_core 0 20f

* Both tank nodes sit at vdd, where the coils hold them, so the pair carries the
* whole tail current in common mode and the tail sees its operating VDS.
Xcore   tank tank vbn_core 0 whelm_core
Vsense  vdd     tank    dc 0
Hsense  sense   0       Vsense 1

* noise input
Vin     input   0       dc 0 ac 1

* ============================================================================
* Run
* ============================================================================
* Written to files of their own, where no solver note can split a line: the
* tail current, the sweep as lines of frequency and density, and the
* listings at fm and at 2 f_ac.
.control
op
let tail_ma = i(Vsense) * 1e3
print tail_ma > model_tail_op.txt

* The sweep runs first, so that its density curves are the plot noise1.
noise v(sense) Vin dec 10 10k 10meg
setplot noise1
let points = length(onoise_spectrum)
echo frequency density > model_tail_sweep.txt
let k = 0
while k < points
  let frequency_k = frequency[k]
  let density_k = onoise_spectrum[k]
  echo sweep $&frequency_k $&density_k >> model_tail_sweep.txt
  let k = k + 1
end

noise v(sense) Vin lin 1 $&f_offset $&f_offset 1
print all > model_tail_offset.txt

noise v(sense) Vin lin 1 $&f_twice $&f_twice 1
print all > model_tail_twice.txt
.endc
.end
