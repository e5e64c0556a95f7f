Error model
===========

The error model is a differential half circuit of the stage in Python (emmer/model.py), with
numpy and scipy. Each of its parameters comes from a block simulation of the stage's own cells at
the corner of the run, and the model completes a 10-bit converter with the ideal back end of
emmer/backend.py (emmer/converter.py). The model bench (``python3 -m emmer.model_bench``, bench
``model`` in signoff/stage.toml) makes the block simulations, builds the model, and compares its
residue with the whole transistor stage at nine DC inputs. Its figures come from the model, and
the block data it reads comes from the schematic cells and the extracted array.

Equations
---------

Sampling is bottom-plate. Each side has eight sampling units C_k and one feedback unit C_f, whose
bottom plate sits at VCM while the top plates are held at VCMI. The summing node also carries the
parasitic C_p. In amplify unit k goes to d_k Vref with d_k in {-1, 0, +1}: unit u (u = 1 to 7)
goes to +Vref when comparator 7 + u decides above, to -Vref when comparator 8 - u decides below,
and stays at VCM otherwise, and unit 8 stays at VCM. The decisions compare the input with the 14
simulated thresholds, so the stage code D is the number of comparators above, less 7.

Charge balance on the feedback unit gives the residue, and the finite loop gain T0 reduces it:

.. math::

   V_{res} = \frac{1}{1 + 1/T_0} \sum_{k=1}^{8} \frac{C_k}{C_f} (V_{in} - d_k V_{ref})
             - \varepsilon_{settle} + V_{os}

With equal units this is 8 Vin - D x 0.5 V. The feedback factor is
beta = C_f / (sum C_k + C_f + C_p).

The output starts each amplify phase from zero, because the amplifier's outputs are shorted in
ph1. After a delay t_d it slews at SR while its error exceeds SR tau, then settles with the time
constant tau. The error left at the end of the amplify time T_a is

.. math::

   \varepsilon_{settle} = \min(|V|, SR\,\tau)\, e^{-(T_a - t_d - t_s)/\tau},
   \qquad t_s = \max(|V| - SR\,\tau, 0) / SR

or |V| - SR (T_a - t_d) while the output still slews at the end of amplify.

The input-referred noise is the sampled kT/C of both summing nodes and the amplifier's noise in
amplify, added in quadrature:

.. math::

   v_{kT/C} = \frac{\sqrt{k T (C_{sum,p} + C_{sum,n})}}{\sum C_k}, \qquad
   v_{amp} = v_{out,noise} \frac{C_f}{\sum C_k}

In the converter it is drawn as Gaussian noise from a numpy Generator with a fixed seed and added
to the sampled input of the residue. The decisions see the input without noise.

While they track, the top plates follow the input through the top-plate switch's resistance
R_top and the summing node's total capacitance C_sum, a lag of tau_s = R_top C_sum. For the
converter's sine of frequency f and amplitude A the array holds

.. math::

   \frac{A}{\sqrt{1 + (2 \pi f \tau_s)^2}} \sin(2 \pi f t + \varphi - \arctan 2 \pi f \tau_s)

while the comparators decide on the input itself. The largest difference of the two is the
tracking error, which the redundancy absorbs.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Parameter
     - Quantity
     - Block simulation
   * - unit_f, feedback_f
     - C_k and C_f: each side's cap_cmim device under the run's corner, plus the extracted
       coupling of its bottom plate to its own summing node, less that to the other summing
       node, averaged over both sides
     - amplify run (``@c.xarr.NAME.c1[capacitance]``) and the array subcircuit's C elements in
       $SIGNOFF_NETLIST
   * - parasitic_f
     - C_p: summing-node capacitance less sum C_k and C_f
     - amplify run, differential 1 MHz charge through the top-plate switches at the sampling-phase
       bias
   * - loop_gain
     - T0, the differential loop gain at 1 kHz by Tian's method
     - amplify run, .ac at the amplify-phase operating point
   * - slew_v_per_s, settling_tau_s, delay_s
     - SR is the steepest slope over 0.5 ns of a full-scale test-mode step (unit 1 up). tau and
       t_d are fitted to that step by least squares (scipy) with SR fixed.
     - amplify run, second cycle of its bias transient
   * - amplify_s
     - T_a, from the rise of ph2 to the fall of ph2e in the clock generator
     - amplify run, the same cycle
   * - offset_v
     - output at the fall of ph2e in the last idle cycle, every unit at VCM in test mode
     - amplify run
   * - reference_v
     - VREFP less VREFN at the fall of ph2e in the step cycle
     - amplify run
   * - thresholds_v
     - the 14 comparator thresholds, each bracketed within 1 mV
     - threshold search
   * - sampling_tau_s
     - tau_s: R_top, the real part of the impedance across each top-plate switch, times the
       summing-node capacitance
     - amplify run, the same 1 MHz charge at the sampling-phase bias
   * - sampled_noise_v, amplifier_noise_v
     - kT/C at the run's temperature and the .noise output from 100 kHz to 100 GHz, referred to
       the input
     - amplify run

The parameters of each run are written to model_parameters.json in its run folder.

Block simulations
-----------------

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice in batch with one thread,
and is written in the run folder from the fragments in benches/model/.

Amplify run (benches/model/amplify.spice)
   The amplify-phase assembly of benches/amplify.spice with unit 1 driven up in test mode during
   the second of six clocked cycles. The rest is the procedure of the stability and noise
   benches (benches/amplify_bias.spice holds the bias transient and operating point of all three):
   the holds, the checks of the summing nodes (5 mV from VCMI) and the output common mode
   (10 mV from VCM), Tian's two injections, .noise without KLU, and the summing-node capacitance
   and the top-plate switches' resistance at the sampling-phase bias.

Threshold search (benches/model/thresholds.spice)
   The sub-ADC with the bias block, the amplifier on its bias lines and the clock generator at a
   100 MHz clock, one comparator a cycle. An operating point first reads the ladder's span, and
   the nominal thresholds scaled to it are the start. The first two passes try half a millivolt
   either side of the start, and later passes run only the comparators not yet bracketed,
   widening the step on each one-sided decision and then halving the bracket. An undecided
   comparator counts as below.

Whole stage (benches/model/stage.spice)
   The stage converting into the next stage's sampling network, as in the convert bench, two
   warm-up conversions and then nine DC inputs: 4 mV either side of the simulated thresholds of
   comparators 8 and 1, 0, +187.5 and -312.5 mV (mid-codes), and +-499 mV. The held residues are
   read by emmer/conversions.py.

A failed simulation, a missing or non-numeric value, a bias check that fails or a search that
does not close stops the bench with a non-zero exit.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Meaning
   * - agreement_lsb
     - worst |model residue - transistor residue| over the nine inputs, divided by 8 and by
       the LSB (row model_agreement, at most 0.25 LSB)
   * - sndr_db, sfdr_db
     - from a coherent sine of 4096 points with 2039 cycles (near fs/2) at 1 LSB below full
       scale, with the seeded noise (stretch rows sndr, at least 57 dB, and sfdr, at least 70 dB)
   * - dnl_lsb, inl_lsb
     - worst DNL and INL of codes 1 to 1022, from a noiseless ramp of 256 points an LSB; a
       code's transition is the first input that reaches it
   * - gain_error_pct, gain_dnl_lsb
     - the residue's gain error against 8, and the DNL it adds at every stage code transition,
       64 times the relative gain error
   * - loop_gain_db, crossover_mhz, phase_margin_deg
     - the differential loop from Tian's injections
   * - slew_v_per_us, settling_tau_ns, step_delay_ns, amplify_ns
     - the settling parameters
   * - top_switch_ohm, sampling_tau_ps, tracking_error_mv
     - R_top, the top plates' lag tau_s, and the tracking error of the full-scale near-Nyquist
       sine
   * - noise_uv, sampled_noise_uv, amplifier_noise_uv
     - input-referred noise at the run's temperature, an estimate from .noise plus kT/C
   * - offset_mv
     - the output offset referred to the input
   * - threshold_error_mv
     - worst simulated threshold against (2j - 15)/32 V
   * - code_mismatches
     - inputs whose stage code differs between the model and the transistors
   * - cpu_amplify_s, cpu_thresholds_s, cpu_stage_s
     - CPU seconds of the ngspice runs of each part

The bench also prints the thresholds (threshold_1_mv to threshold_14_mv) and a table of the
nine inputs with both stages' codes and residues.

Records
-------

``make model-records`` runs the model bench at the five corners, then
``python3 -m emmer.converter`` computes a 65536-point spectrum and the DNL and INL of every code
at 1024 ramp points an LSB from each corner's model_parameters.json. ``make model-mismatch``
runs the bench over fixed-seed mismatch samples at tt_1p20V_27C. Each block deck draws its own
mismatch values, so in those samples the model's parameters do not describe the devices of the
whole-stage run. The model's own figures of each sample are then records, and agreement_lsb is
not.

Limits of the model
-------------------

The tracking lag counts the top-plate switch alone. The input switches' share (R_on C_u, about a
fifth of it) and the comparators' own preamplifier lag are left out, so the tracking error is
the array's lag against an ideal comparator. Comparator noise and the back end's own errors are
left out. The amplifier's gain is its small-signal loop gain at the
amplify-phase operating point, so its drop at large output swings is not modelled.
