Noise budget
============

The random jitter row is an estimate built by ``model/noise_budget.py`` from transistor-level noise and the fitted loop. ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter of a noiseless run is never random jitter. The script instead takes each source's noise from ``.noise`` at a frozen operating point, shapes it by the loop's transfer functions, and integrates the output phase noise from 10 kHz to 62.5 MHz. The rms phase is divided by 2π times 4 GHz to give ``rj_ps``.

Method
------

The oscillator is run twice at the locked band and control voltage, biased by ``vco_bias`` and loaded by the buffer and the first divider stages as in the supply-jitter testbench. The first run is quiet. The second carries 24 kicks of 20 fC across the tank, one every 10 cycles at evenly spread phases of the cycle. The shift of the settled zero crossings against the quiet run gives the phase step per unit charge at each kick, which is the impulse sensitivity function over qmax, and a fit of six harmonics smooths it. The tank voltages of the quiet run are sampled at 24 points of one cycle. At each point both tank nodes are held by sources, the rest of the circuit is solved for its operating point, and ``.noise`` reads every device's noise current into the tank, differentially, near the carrier and at the offsets. Hajimiri's formula then gives the free oscillator's phase noise. The noise modulating function of a device is the square root of its own noise density at each point, so every harmonic but dc uses the density near the carrier, while the dc term uses the density at the offset, which carries the flicker noise.

The charge pump is held at the lock voltage with up and dn both asserted, and ``.noise`` of its output current is scaled by the overlap duty (overlap time times the reference frequency). The loop filter's open-circuit noise at vctrl comes from ``.noise`` of ``loop_filter`` with the preset off.

.. list-table:: Sources and their transfer to the output phase
   :header-rows: 1

   * - Source
     - Noise
     - Transfer
   * - oscillator
     - ISF and ``.noise`` at 24 bias points
     - \|1/(1+G)\|²
   * - charge pump
     - ``.noise`` of the output current, up and dn on, times the overlap duty
     - \|Z·2πKvco/s/(1+G)\|²
   * - loop filter
     - ``.noise`` of vctrl, open circuit
     - \|2πKvco/s/(1+G)\|²
   * - reference
     - −150 dBc/Hz at 125 MHz, assumed
     - N²·\|G/(1+G)\|²
   * - divider and PFD
     - −155 dBc/Hz referred to 125 MHz, assumed
     - N²·\|G/(1+G)\|²

The open loop is G(s) = Icp·Z(s)·Kvco/(N·s)·exp(−s·delay), where Z(s) is R in series with C1, in parallel with C2. Icp, R, C1, C2, Kvco, the delay and the lock point come from the loop fit at each corner.

Outputs
-------

Besides ``rj_ps`` and each source's part of it (``rj_osc_fs`` and the like), the script prints the free oscillator's phase noise at 1 MHz offset as ``osc_pn_1mhz_dbc``, read from the oscillator's own sweep on log axes, and notes each source's share of the output phase noise at 1 MHz. It also leaves ``phase_noise.txt`` in its work folder, which bench model places at ``noise/`` in its run folder. ``scripts/plots.tcl`` draws the phase noise plot from that file alone, so a signoff run's folder is enough to redraw it. The file holds one line an offset, from 10 kHz to 62.5 MHz on 600 log-spaced points, with single-sideband phase noise in dBc/Hz:

.. list-table:: Columns of phase_noise.txt
   :header-rows: 1

   * - Column
     - Contents
   * - 1
     - offset from the carrier (Hz)
   * - 2
     - free oscillator
   * - 3 to 7
     - oscillator, charge pump, loop filter, reference and divider with PFD, each at the loop output
   * - 8
     - total at the loop output

Limits of the estimate
----------------------

- The reference and the divider with PFD floors are assumptions, not simulations.
- The noise modulating function is a magnitude, so a device whose transfer to the tank changes sign within the cycle has its flicker upconversion misestimated. The varactor's AM-to-FM conversion of low-frequency bias noise is covered only as far as it reaches the tank as current.
- The overlap duty scales the whole pump spectrum. For noise slower than the reference the duty squared would apply, so the pump's flicker share reads high.
- The internal nodes at each bias point come from an operating point, not from the waveform, so charge stored on them within the cycle is ignored.

Results
-------

The figures below come from ``signoff sim signoff/tinmere.toml noise --corner C`` at commit de7ab8d, in which a command testbench that is not kept wrote the loop file and called the script. The loop file held Kvco 125 MHz/V, Icp 1.5 mA, R 4650 Ω, C1 46 pF, C2 1.5 pF and a 6 ns delay at every corner, with the lock point of testbench dj and the overlap of testbench pfdcp (no mismatch samples) at each corner. Bench model now writes the loop file from its own fit at each corner, and the figures it prints are in the datasheet.

.. list-table:: Lock point and overlap used at each corner
   :header-rows: 1

   * - Corner
     - Band
     - vctrl (V)
     - Overlap (ps)
   * - tt
     - 7
     - 1.0460
     - 300
   * - slow
     - 3
     - 0.9460
     - 400
   * - fast
     - 11
     - 0.8344
     - 235

.. list-table:: Random jitter, 10 kHz to 62.5 MHz (fs rms)
   :header-rows: 1

   * - Source
     - tt
     - slow
     - fast
   * - oscillator
     - 58.9
     - 80.2
     - 49.6
   * - charge pump
     - 475.5
     - 479.2
     - 497.2
   * - loop filter
     - 29.0
     - 35.3
     - 23.9
   * - reference
     - 176.3
     - 176.3
     - 176.3
   * - divider and PFD
     - 99.2
     - 99.2
     - 99.2
   * - total
     - 520.9
     - 527.5
     - 539.6

The estimate stays below the specification's limit at every corner. The pump dominates at every corner. At tt most of its noise comes from the NMOS of the replica branch, whose noise reaches the up source, ten times its size, through the replica amplifier. The free oscillator reads −116.8 dBc/Hz at 1 MHz at tt, and the fitted loop crosses unity at 4.21 MHz with 60.8° of phase margin. A corner took 3.6 to 4.5 minutes on one thread.

.. figure:: phase_noise_tt.png

   Output phase noise by source and the free oscillator's phase noise at tt, from bench model at tt (signoff sim on commit d0286a9), whose estimate of 0.5518 ps comes from the fitted loop of the present design rather than from the loop file above.
