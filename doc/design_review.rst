Design review
=============

The plan was read by reviewers who had only the requirements and the plan, and who worked
concrete cases through it by hand and with short loop models. The tables keep each failing case,
how bad it was, what was built, and which test or run covers it now. "Not covered yet" names the
part that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - The first filter (C1 1.1 pF, C2 14 pF, R2 21 k, R3 10 k, C3 0.8 pF, 300 uA) gave 47 deg of
       margin, 3.06 MHz and 2.6 dB of peaking once R3 C3 loaded C1 and the wells added to C3.
     - misses bandwidth, peaking and jitter
     - ``loop_filter.sp``: C1 1.5 pF, R2 18 k, C2 47 pF, R3 15 k, C3 0.6 pF, kit MIM and poly.
       The VCO bench measures the wells at 0.37 to 1.07 pF, above the 0.3 to 0.7 pF assumed.
     - Not covered yet: the model's bandwidth, peaking and jitter rows. The loop bench shows
       the loop settles at tt.
   * - 2
     - Four FO4 stages into 0.5 pF on the raw supply moved about 1 ns/V, 9 ps pp for 10 mV.
     - misses supply jitter
     - ``out_buffer.sp`` drives 100 fF plus wire from its own regulated rail. The buffer bench
       measures 27 ps/V static at tt but up to 150 ps/V at ss -40 C, where the regulator runs
       out of headroom, so this finding is not closed.
     - The VCO bench prints ``buffer_delay_ps_per_v``; the model's supply_jitter row is not
       written yet.
   * - 3
     - Varactor gates on the tank and wells on vtune used only 24 to 44% of the C-V step.
     - blocks lock for part of the words
     - Gates AC-coupled through MIM and biased at vdd - 0.6 V, wells on vtune; vt_low and
       vt_high comparators in the pump.
     - VCO bench: Kvco at vmid and both window ends, band_overlap row. The logic bench's band
       step case (a band that stops 3 MHz short of the word) steps once and locks with every
       parameter set.
   * - 4
     - A trim step of 8 VCO cycles pushed p out of range, railed the pump and fired loss of lock.
     - blocks lock or misses bandwidth
     - ``pump_trim``: one cycle more on four divide cycles and one fewer on four, with the
       modulator first-order on the word rounded to eighths and lock detection cleared.
     - Logic bench lock cases with every parameter set, 0 of 42 cases failing at commit 6154375.
       The bandwidth rows wait for the model on measured parameters.
   * - 5
     - ``late`` and ``wide`` cleared on the edge that samples them, so a slipping loop read as locked.
     - misreports lock
     - The PFD holds both flags until the next rising reference edge.
     - The pump bench checks ``wide`` at 4 ns lag and lead. The logic bench's slip case must
       never read locked.
   * - 6
     - Keeping the band above the target left up to 40 MHz to pull against 22 to 27 MHz of reach.
     - blocks lock
     - ``band_search`` counts the other bracketing band too and keeps the nearer one.
     - VCO bench prints each band's reach. The logic bench locks at 23.4, 23.7, 24.01 and 24.6
       with every parameter set. The model's lock_time sweep is not written yet.
   * - 7
     - With the VCO off a synchronous reset left p unknown and the band search waited for ever.
     - hangs
     - ``mash111`` resets asynchronously to p = 0 and its output flops (``dfrtp_1``) reset with it.
     - The modulator bench checks p = 0 at power-up and with the clock stopped. The Icarus reset
       row reads no unknown output, and the logic bench's dead-VCO case parks with error 4.
   * - 8
     - Integer mode searched for 24.6 while dividing by 24.
     - blocks lock in integer mode
     - ``regs`` forms one word, n_int + (frac_en ? frac : 0), for the search and the modulator,
       and a change of word or mode while enabled recalibrates.
     - Logic bench integer case (frac 0.6 written with frac_en clear).
   * - 9
     - A 5 uA bleed offset (167 ps) let the pump change sign on most cycles and fold mismatch into
       the band.
     - misses jitter at ss
     - A 1.5 ns offset pulse with its own sink scaled by icp (see the second review, case 1).
     - Pump bench charge against lag. The spur rows are not benched yet.
   * - 10
     - The start-up timeline grew past the first estimate.
     - erodes lock-time margin
     - ``sequencer``, with a cycle count bounding every state.
     - The logic bench checks lock within 30 us of enable: 21.7 to 26.8 us with the plan-figure
       sets at commit 6154375. The model's lock_time row is not written yet.
   * - 11
     - The whole transistor loop for 3 us is 4 to 7 x 10^5 steps.
     - risk to CI time
     - Measured: 2 us of loop took 60 minutes at tt in the sign-off run of commit e16f3ef, so
       the one-run form is over 30 minutes. The loop bench now runs the two-run form (25 minutes
       at tt and 15 at ss), and the one-run form stays as ``make loop-long``.
     - Loop bench ``run_minutes``; README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - With one dn source the dn pulse adds nothing while ``offs`` overlaps it, which leaves a
       200 ps flat region at the lock point that the modulator sweeps across.
     - misses jitter
     - ``offs`` has its own sink in the pump, scaled by icp like dn, so the charges add.
     - Pump bench: net charge against lag from 0.4 to 2.6 ns.
   * - 2
     - In lock the offset keeps div 1.3 to 1.5 ns behind ref, so ``late`` (div came last) never
       changes and the trim has nothing to time.
     - misses bandwidth
     - ``late`` is latched at the falling edge of ``offs``, where the loop settles.
     - Pump bench: ``late`` against lag. The logic bench's trim reads it through the model.
   * - 3
     - At the capacitance corners the end bands at vmid missed the range ends, so the search found
       no bracketing band.
     - blocks lock at the range ends
     - The bank has about 24 MHz steps centred near 2.41 GHz.
     - Own rows ``vmid_span_low`` and ``vmid_span_high`` on the VCO bench at every corner and
       temperature end.
   * - 4
     - A band chosen cold loses its tuning range as the chip warms.
     - loses lock over temperature
     - The coil's loss resistors carry the metal's temperature coefficient, and the VCO bench
       measures the drift of band 8 from -40 to 125 C. It is about 42 MHz, against 17 to 33 MHz
       of reach, and no varactor within the Kvco target covers it.
     - Own row ``band_reach``, unmet and pending.

Review of the first loop
------------------------

These cases came from measuring the first transistor loop and its VCO with the project's own
benches, and from reading its netlists. Figures in the "Covered by" column name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 12
     - The first VCO flattened at the window top (9 MHz of reach above vmid at tt -40 C), band 8
       drifted -62 to +36 MHz from -40 to 125 C across the passive corners, and at ff 1.71 V
       -40 C the bench stopped on the varactor model's cosh overflow.
     - band lost as the chip warms, no figure at a legal corner
     - Five varactor segments on a vgate ladder, a CTAT tail, a bleed on each bank bit's drain
       bias. The overflow comes from Newton steps that push vgate, fed from pmos mirrors, to
       90 to 300 V; the VCO bench finds its operating points by source stepping.
     - VCO bench, 17-point curves in bands 0, 8 and 15, own rows ``kvco_window`` and
       ``band_reach``. Both are unmet and pending after three recorded attempts at the tail and
       the varactor (``doc/failures.rst``). ``make crossings`` runs the VCO bench at the
       crossings, where ff_passives_high still logs the overflow.
   * - 13
     - Pushing of 24 to 40 MHz/V and a buffer at 120 ps/V gave about 3 ps pp for 10 mV at
       10 MHz.
     - misses supply_jitter
     - Tank centre tap on ``vco_rail``, filter and vgate referred to vss.
     - VCO bench ``pushing_mhz_per_v`` and ``buffer_delay_ps_per_v`` from a 10 MHz sine. The
       model's ``supply_jitter`` reads 1.33 ps at tt and 1.34 ps at ss. The buffer still reads
       69 to 149 ps/V at ss, over the 40 ps/V aim, and is not fixed yet.
   * - 14
     - The first loop ran at code 22 against 146 MHz/V, 3 to 5 times the designed loop gain.
     - lock says little of the designed loop
     - Band and code in the loop bench come from the model's calibration at the corner.
     - Loop bench prints ``icp_code`` and ``model_bandwidth_mhz``.
   * - 15
     - VCO edges between div edges equal the modulus on a slipping loop too.
     - lock rows pass a slipping loop
     - Lock is one div edge per reference cycle inside ``wide``, no lag trend, vtune in the
       window; the modulus count is a divider check.
     - ``tests/test_lock.py`` slipping waveform, which reads unlocked.
   * - 16
     - A ten-cycle run cannot start in lock from a behavioural run: the divider has no reset and
       the tank needs about 10 ns.
     - lock rows measure a start-up transient
     - A 30 ns pre-roll with vtune held, the reference placed from the pre-roll's div edges.
     - Loop bench prints each ten-cycle run's starting lag against its target.
   * - 17
     - Kvco varied 4.2x over the window at ff -40 C, so the trim needed codes above 63.
     - error 2 at ff
     - Segmented varactor, vgate on vmid, own rows ``trim_code_low`` and ``trim_code_high``.
     - Model bench trim codes 22 to 28 at tt, 14 to 17 at ss and 35 to 44 at ff with the
       two-pattern trim (commit 1cfca89).
   * - 18
     - The model and the settling run share the oscillator fit, and ten cycles at 23.7 never
       apply modulus 28.
     - model agreement passes a 2x Kvco error, a miscount at 28 passes
     - Lag sequences compared instead of vtune; a transistor divider bench over moduli 20 to 28.
     - Loop bench ``step_error_pct``, 10.3% at tt and 14.1% at ss after the step mode's
       modulus latency was matched to ``lonsac_ctrl`` (``tb/model_step_tb.sv``); divider bench, own row
       ``divider_miscounts``, 0 at every corner and at the four crossings.
   * - 19
     - The whole transistor loop costs about 275 CPU-minutes.
     - misses the CI time aim
     - Two-run loop bench, offsets side by side from one pre-roll; tank-frequency runs with the
       divider's first cell alone; VCO bench in three runs side by side.
     - Run times printed by each bench; ``.ci/run`` took 58.0 minutes at commit 48f2f86 and 52.3
       at commit 9fc63a0, 75.7 at commit 36f6f97 under the kit's settings (at most 60, aim 30 not
       met), README. Equal block decks now run once a sign-off run (``lonsac.spice.run_shared``,
       ``tests/test_spice.py``), and the ten-cycle runs go beside the settling run's error window.
   * - 20
     - The varactor gates follow the rail's ripple through their coupling MIMs.
     - erodes the supply_jitter margin
     - Carried in the supply budget.
     - Model ``supply_jitter`` from the measured sine run.
   * - 21
     - vmid from two 100 kohm resistors took 13.9 us to hold.
     - half the lock-time budget
     - vmid from 2 x 2.5 kohm with 40 pF; benches take vmid from the bias block.
     - Pump bench ``hold_settle_us`` (3.4 us at tt); model ``lock_time``.
   * - 22
     - The lock code read a dead pump with a close preset as locked.
     - lock rows do not show lock
     - Mean lag within 0.3 ns of the corner's zero-charge lag, start at least 1 ns away, no trend.
     - ``tests/test_lock.py`` dead-pump waveform, which reads unlocked.
   * - 23
     - The buffer's rail regulator only couples vdd at 10 MHz: 276 ps/V at ss 125 C.
     - misses supply_jitter
     - Not fixed yet.
     - VCO bench ``buffer_delay_ps_per_v``; ``make crossings`` reads 276 ps/V slow and cold and
       113 ps/V at ss with low passives. Open.
   * - 24
     - Bank switches at l = 0.15 with many fingers.
     - not a fault
     - None needed.
     - None needed.
   * - 25
     - ``wide`` was judged by no configuration.
     - a flag the logic relies on is unjudged
     - The pump bench joins the configuration and prints ``wide_margin_ns``.
     - Own row ``wide_margin``: 1.40 ns at tt, 2.52 ns at ss and 0.63 ns at ff (pump bench,
       commit e47e5a5).
   * - 26
     - The first loop's settled output carried 6.8 ps rms of modulator error at code 22.
     - misses jitter by 3x
     - The trim sets the code at each corner.
     - Loop bench prints the settling run's and the model's modulator error, unjudged.
   * - 27
     - 52 mV at twice the carrier on vtune from the wells.
     - the comparators see the carrier
     - Local 2 kohm and MIM at the wells.
     - VCO bench ``vtune_2f0_mv``.

Review of logic, model and corners
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 28
     - Every bench but the VCO bench wrote its own one-thread start-up file and ran the kit
       without ``ngbehavior=hsa``.
     - figures from other device equations
     - Every bench starts from the sign-off's file through ``lonsac.spice.spice_init``.
     - ``tests/test_spice.py`` (no bench writes a start-up file of its own); the sign-off run.
   * - 29
     - The model bench's pump deck never cleared the PFD's flip-flops (-3.7 pC in the warm-up at
       ff).
     - the lock test's reference rests on the start-up state
     - Flip-flops start clear; warm-up cycles held within 0.1 ns of the settled charge line.
     - Model bench ``pump_warm_error_ns`` at every corner.
   * - 30
     - ``wide`` defaulted to the longest lag swept, and the VCO start was a constant 1 us.
     - invented figures in the model
     - The lag sweep runs to 7.2 ns and fails when ``wide`` never sets; the VCO's start from
       enable is simulated.
     - Model bench ``wide_threshold_ns`` and ``vco_start_us`` at every corner.
   * - 31
     - The ten-cycle runs drove the PFD's div input from a behavioural source.
     - the transistor runs were not the chip's
     - ``div_clk`` reaches the PFD through a kit a21o gate on the bench supply.
     - Loop bench ``settle_gate_delay_ps`` at every corner.
   * - 32
     - The ten-cycle check was differential, and the model started from vtune alone.
     - a loop that does not correct could pass
     - ``lonsac.lock.cycle_check`` judges each run on its own (start lag, correction, vtune side);
       the model starts from the three filter nodes, and two model step runs place the rest lag
       the runs are aimed about (``lonsac.lock.rest_between``).
     - ``tests/test_loop_cycles.py``: common-drift and dead-pump waveforms fail; rest between two
       drifts, both orders and same-sign drifts refused.
   * - 33
     - A new word, start or disable during search or trim was ignored.
     - error 5 after a firmware rewrite
     - Both engines restart from any phase on the sequencer's request.
     - Logic bench search_word, trim_word and search_toggle.
   * - 34
     - Control outputs were decodes of the state bits.
     - a glitch could reset the modulator in lock
     - Every control from a flop loaded from the next state.
     - Reset bench ``control_outputs_not_flop`` on the Yosys netlist; logic bench single_slip.
   * - 35
     - The trim kept the slow side and timed the return at a word-dependent phase.
     - bandwidth spread beyond plan
     - Nearer bracketing code, return timed against the settled reading, end stop under 10.
     - Each logic bench lock case holds 1.5 to 2.5 MHz; tt lock_24.01 and ss end_top, end_bottom
       are listed misses (``tests/cases/logic_misses.txt``).
   * - 36
     - The band-step path took 30.06 us on a near-miss word.
     - lock_time missed
     - No extra count when the counts decide; shorter search settle.
     - Logic bench band_step_near: 27.02, 23.89 and 23.62 us (tt, ss, ff).
   * - 37
     - End bands got one count of tolerance.
     - error 1 for a reachable word
     - End bands up to 50 MHz short go to acquisition; the model curve continues past its grid.
     - Logic bench end_top and end_bottom at every set.
   * - 38
     - No warning of drift or a single slip in lock.
     - the ADC loses its clock as the chip warms
     - STATUS ``slipped`` and ``vtune_near_rail`` (sticky), in ``lonsac_regs.h``.
     - Logic bench drift (near-rail before loss of lock at every set) and single_slip.
   * - 39
     - The modulator error sampled vtune at reference edges over 1 us.
     - no trustworthy cross-check of the modulator share
     - Integrated VCO phase over 2 us after settling, in the run and in the model.
     - Loop bench ``settle_tie_ps_noiseless`` and ``model_tie_ps_noiseless`` (unjudged; 2.19
       against 1.22 ps at tt and 1.38 against 0.80 ps at ss, open).
   * - 40
     - band_reach attempt 3 with half the pump unit was not tried.
     - band_reach and kvco_window not shown out of reach
     - Not built yet.
     - VCO bench rows; trim codes from the model.
   * - 41
     - Two planted faults stopped their bench.
     - fault coverage 3 of 5
     - The swapped steering is replaced by a short ``wide`` timer; the pump deck runs on with the
       mirror slip, now eight diode units; with the start pulse the model rows they aim at pass
       without them.
     - The sign-off's faults check; what it caught is in ``signoff/pending`` and the README.
   * - 42
     - The model and VCO benches measured pushing by different decks.
     - supply_jitter unknown
     - The model bench runs the VCO bench's supply runs at the corner's own temperature and at
       -40 and 125 C (finding 54), and takes the worst.
     - Model bench ``supply_jitter_ps`` and its per-temperature figures at every corner.
   * - 43
     - Crossings ran at one temperature.
     - legal points with no figure
     - ``make crossings`` runs each bench through ``signoff sim`` at four crossing corners
       (``benches/crossings.toml``: ss and ff at 1.71 V, both passive ends, ff at 1.89 V), each at
       -40 and 125 C.
     - ``make crossings`` on the extracted VCO; not run yet on the present benches.
   * - 44
     - The buffer rail's error amplifier had no headroom at 1.71 V cold.
     - about 1.5 ps pp from the buffer
     - No loop: the natives' gate on vdd through an RC to vss.
     - VCO bench ``buffer_delay_ps_per_v``: -42.4 ps/V at ss -40 C (was -146).
   * - 45
     - vgate charges about 43 pC from about 12.5 uA after enable.
     - first band decision on a VCO not yet started
     - A start pulse from enable bypasses the vrref and tail-filter resistors and drives vgate
       and a 4x ladder from a 4x copy of the follower; the sequencer waits 4 us.
     - Model bench start runs: ``vco_start_us`` at every corner against the 4 us wait.
   * - 46
     - The window comparators lack headroom at 1.71 V, -40 C.
     - band step and error 5 fail cold
     - lvt load in the high comparator.
     - Static ramp at ss, 1.71 V, -40 C: switches at 1.282 V.
   * - 47
     - Off-switch drains and a varactor segment near their limits cold at ff.
     - device stress
     - As 60: off drains from a mid-rail node.
     - VCO bench stress runs, own rows ``switch_stress`` and ``varactor_stress`` (1.71 and 1.87 V
       worst at ff -40 C in the clean-clone run of commit 26cbc5d).
   * - 48
     - Gate resistance and extraction of the core.
     - startup_margin after layout
     - Drawn: the pair's and tail's gates contacted at both ends, about 2.1 ohm of distributed
       gate resistance on the pair (an estimate, which a capacitance-only extraction does not
       show). The fixed MIM is still one device, and the retune after extraction is not done.
     - The analog configuration's startup_margin: 2.32 at ss 125 C on the extracted core, not met
       (``signoff/pending``).
   * - 49
     - The dump buffer leaves saturation near the window top, hot.
     - lock lag moves near the top
     - Cascode gates from a replica bias, folding nodes near vdd - 0.3 V.
     - Pump bench at vdd - 0.45 V at 125 C at every corner: own row
       ``reference_spur_window_top`` and the printed ``pair_vds_top_v`` and ``fold_below_vdd_v``.
   * - 50
     - Pushing fitted over one period of an unsettled tank.
     - supply_jitter unknown in either direction
     - Two runs, the second with the sine inverted; their half difference over one period after
       30 ns, in which the common settling drops out (``lonsac.supply``).
     - ``tests/test_supply.py`` (a drift two hundred times the tone); at tt and ss 125 C within
       0.5% of the earlier four-period fit of a 502 ns run.
   * - 51
     - The hold switch's PMOS is off and its NMOS too resistive.
     - reacquisition from the wrong point cold
     - NMOS w = 8.
     - Hold runs at ff and at ss, 1.71 V, -40 C.

Review of the drawn VCO and the noise budget
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 52
     - ``make signoff`` ran each distinct deck once and copied its files to every later deck of
       the same text, the loop bench's block runs and the planted faults' reruns among them.
     - benches not independent; the recorded CI time no figure of the sign-off's own cost
     - The store and ``run_shared`` are gone. Every bench simulates each deck it reads.
     - ``tests/test_spice.py`` (nothing in the Makefile, benches, Python or configurations sets
       or reads a store of runs); the clean-clone run's wall time and CPU table in the README.
   * - 53
     - The configurations ran at once, each bench's decks side by side, at a load of 32 to 34.
     - time-outs and run times that are not the benches' own
     - One pool of eight slots (``lonsac.spice.slot``), served in the order asked: every ngspice
       run and every run of the Verilator loop model holds one. The drawn cells' configurations
       run under ``-j 2`` while holding two slots (``lonsac.pooled``), and the main one under
       ``-j 15``, so that each planted fault's rerun runs its three corners at once.
     - ``tests/test_spice.py`` (a ninth run waits, slots go in order), ``tests/test_pooled.py``; ``make signoff``
       prints the peak number of ngspice processes: 8 in the clean-clone run of commit dacacac,
       92 minutes in all (``signoff/pending``, ci_time).
   * - 54
     - supply_jitter was judged at each corner's own temperature only.
     - the row nearest its limit unjudged at the ends
     - The model bench runs its supply pair at -40 and 125 C as well as the corner's own
       temperature, and prints the worst as ``supply_jitter_ps`` with each temperature's figure
       beside it. ``make supply-ends`` is gone.
     - Model bench at every corner.
   * - 55
     - The budget weighted band-limited pump noise by the duty cycle instead of its square.
     - pump share overstated about twice
     - Each pump state's spectrum goes through the pulse train's Fourier coefficients (D squared
       below f_ref/2, D for a white floor), the three states of a period as one source.
     - ``tests/test_noise_budget.py`` (a spectrum low-passed at 3 MHz gives D squared times it, a
       white one D times it, at D 0.24 and 0.1); the pump share three ways in ``doc/failures.rst``.
   * - 56
     - The pump's mirror gates sit behind pass gates and the reference is mirrored up by the code.
     - jitter at its limit
     - Bits switched at their drains, one gate line a polarity filtered at about 750 Hz and
       shorted while ``locked`` is low, four-unit references, 4/4 and 10/4 mirror units.
     - Pump bench spur, balance, wide margin and ``trim_settle_us`` at every corner and at 125 C;
       the model bench's trim codes and its ``jitter_pump_ps`` at ss.
   * - 57
     - The budget ran at a default band, code and reset pulse.
     - the jitter row can read met where the calibration never goes
     - The model bench runs the budget at word 23.7 with the band, code and vtune of its own
       calibration there, the VCO noise decks at that band and vtune, and the PFD's reset pulse
       measured at the corner. The widest-bandwidth word is not budgeted.
     - Model bench at ss: ``jitter_band``, ``jitter_code``, ``jitter_vtune_v``,
       ``jitter_bandwidth_mhz`` and ``jitter_reset_ns`` beside ``jitter_ps``; reset-pulse and
       operating-point tests in ``tests/test_noise_budget.py``.
   * - 58
     - The drawn pair's drain and gate wiring has resistance that nothing simulates.
     - startup_margin falls further
     - via2 and via3 along the drain bands, 3.6 um gate lines on two metals, via4 arrays at the
       straps, three licon rows on the top gate bar, and the PTAT share of the tail reference.
       ``make layout`` prints each side's wiring and writes the core with those resistors.
     - Core bench: ``startup_margin`` on the extracted core (judged) beside
       ``startup_margin_wired`` and ``startup_margin_schematic``;
       ``tests/test_layout_wiring.py``. The VCO bench and the loop still leave the gate resistance
       out (``signoff/pending``, pair_gate_resistance).
   * - 59
     - The extracted core and bank never entered the loop.
     - range after extraction not met; jitter after extraction not measured
     - Not built yet.
     - Not covered yet (``signoff/pending``, extracted_in_loop).
   * - 60
     - Off-switch drains and a varactor reach 1.9 V at ff, 1.89 V, -40 C; the dump buffer's
       cascode gates sit at vss.
     - device stress
     - Off drains from a mid-rail node, cascode gates of the dump buffer from a replica bias.
     - VCO bench stress runs at -40 and 125 C, own rows ``switch_stress`` (1.8 V) and
       ``varactor_stress`` (the kit's 2.0 V); pump bench ``fold_below_vdd_v``.
   * - 61
     - A write of the same word while locked recalibrated, about 23 us without a clock.
     - firmware that rewrites its configuration costs the ADC its clock
     - ``regs`` recalibrates an enabled PLL only when the effective word or a manual mode changes,
       or on ``start``. The bring-up code sets ``start`` on an enabled PLL and discards one status
       read after it.
     - Logic bench ``same_word``, ``integer_frac`` and ``start_bit`` (``new_word``,
       ``search_word``, ``trim_word`` and ``trim_twice`` still recalibrate).
   * - 62
     - A dead pump with the VCO 0.5 MHz off trimmed to code 59 and reported LOCKED.
     - lock reported on a loop that does not correct
     - Each trim trial is a pair of one-sided steps whose returns must be seen, not through
       ``wide``. A slow kept code gets a 127-cycle check pair, and the trim ends in error 3 if that
       fails too. A manual code goes through the same check.
     - Logic bench ``dead_pump`` at VCO offsets 0, +-3 and +-6 MHz at every set (error 3 by
       31.6 us); ``end_stop`` still gives error 2.
   * - 63
     - Manual band and code at the searched band parked with error 3, because a rail counted at once.
     - manual mode fails at tt
     - In manual mode the rails count only after the acquire settle, and the loop is released in
       phase after the search.
     - Logic bench ``manual_23.4`` and ``manual_23.7`` at every set.
   * - 64
     - A 3.3 ns phase hit set ``vtune_near_rail``.
     - firmware recalibrates with no drift present
     - Set only after 64 cycles in a row of a window comparator while locked.
     - Logic bench ``phase_hit`` (must stay clear) and ``drift`` (must set before lock is lost).
   * - 65
     - The logic bench's tt and ff sets were plan figures, and the trim's answer depended on the
       pattern's direction.
     - logic tested on a corner the chip does not have
     - All three sets are written by ``tests/cases/write_params.py`` from the model bench's runs of
       commit 7eeb78f. Every trim trial runs both directions, so no direction is chosen.
     - Logic bench ``trim_twice`` and ten words of its own (``word_23.47`` to ``word_24.53``) at
       every set.
   * - 66
     - Bandwidth and peaking were judged on eight words. At tt one word trimmed to 1.16 MHz, and at
       ff a word just under 24 ended in error 3.
     - bandwidth over the output range unjudged
     - The model bench judges every 0.05 from 23.4 to 24.6 and 0.1 MHz either side of each band
       pair's turning point, with the worst word beside each row. The trim measures the step
       pair's return time. The release after the search is phase-aligned, which removed the false
       band steps behind both cases, and a band within its count's tolerance counts both rails.
     - Model bench over 36 to 42 words at every corner; logic bench ``near_integer`` (23.999) at
       every set.
   * - 67
     - ``make crossings`` ran 102 minutes and exited 2: the pump bench past the script's 60-minute
       time-out at both ff crossings, bias and out_buffer with no rows, vmid_span_high at 2.450 GHz
       at ff 1.89 V with passives high, 125 C, and the pump's VCO-gain deck stopping at ss 1.71 V,
       -40 C, sample 6.
     - a crossings target that cannot pass; a legal sample with no spur figure
     - The target's runs all start at once and share the sign-off's pool, with no time-out of the
       script's own; bias and out_buffer have rows in ``benches/crossings.toml``, and their decks
       print bare names, which signoff reads. The PTAT share of the tail reference lifts the top
       band at ff 1.89 V, passives high, 125 C, and the VCO-gain deck starts each point from the
       nodes of its band's first point.
     - ``tests/test_crossings.py``, ``tests/test_pump_bench.py`` (the sample-6 case); ``make
       crossings`` (README).
