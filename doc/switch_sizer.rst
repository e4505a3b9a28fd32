Switch sizer
============

``switch_sizer`` sizes the transmission gates of ``amux8`` from a compact model of the two 5 V devices of sky130A, ``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``. The model is fitted to ngspice at every corner of the locked limits file and stored as one table per corner. The sizing and noise modules read these tables and never call ngspice themselves.

Running ngspice
---------------

``switch_sizer.spice`` runs each deck with ``ngspice -b`` in a fresh folder of its own, with one thread (``OMP_NUM_THREADS=1``) and the kit's ``.spiceinit`` settings, on a pool of as many workers as the process may use cores. Each run is held to one core of the pool, because two runs free to move between the same two cores took 44 s each, against 7 s when each was held to one (the tt_27 nfet deck run twice at once under taskset). The models come from ``$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice``. A deck prints its results with ``echo "name = $&vector"``, and only the names the caller expects are read from standard output.

A run fails with ``SpiceError``, naming the deck and its log, when ngspice is not on ``PATH``, exits non-zero, prints an error line on either stream, runs past its time-out (900 s by default), or leaves an expected value unprinted, unparsable, NaN or infinite. No value is ever replaced by zero.

Device fit
----------

The channel conductance at zero drain-source voltage is modelled as

.. math::

   g_{d0} = \beta \frac{W}{L} \frac{V_{ov}}{1 + \theta V_{ov}}, \qquad
   V_{ov} = 2 n U_T \ln\left(1 + e^{(V_{GS} - V_T)/(2 n U_T)}\right),

   V_T = V_{T0} + \gamma \left(\sqrt{2\phi_F + V_{SB}} - \sqrt{2\phi_F}\right),

with :math:`U_T = kT/q` at the corner's temperature. In strong inversion :math:`V_{ov}` equals :math:`V_{GS} - V_T`, so :math:`g_{d0} = \beta (V_{GS} - V_T)` of Integrated Circuits for Phase-Locked Loops, Lecture: Device Noise, section "Thermal Noise: MOSFET in Triode", is the limit without mobility degradation. Voltages of the pfet are taken as magnitudes.

Below threshold the smooth overdrive falls as :math:`e^{(V_{GS} - V_T)/(2 n U_T)}`, so the fitted ``n_slope`` comes out near half the physical subthreshold slope factor (0.89 to 0.97 at tt 27 C).

Data and fit
~~~~~~~~~~~~

``switch-sizer fit`` writes one deck per corner and device. Each deck holds twelve geometries, L = 0.5, 0.6, 0.8 and 1.0 um at W = 5, 14 and 30 um, each a single finger with 0.29 um of diffusion at both ends. For every geometry, one device has its drain at +10 mV and a twin at -10 mV, and :math:`g_{d0}` is the difference of their drain currents over 20 mV. A nested DC sweep takes Vgs from 0 to 3.6 V in 50 mV steps and Vsb from 0 to 3.0 V in 250 mV steps.

The six parameters are fitted by least squares on the logarithm of :math:`g_{d0}`, so that every point weighs by its relative error. The fitted range holds the points with Vgs at least 0.2 V below the fitted threshold and with Vgs + Vsb at most 3.6 V. The range is taken again from each new threshold until it no longer changes. Points further below threshold are left out because their conductance is under 1 % of the value 0.5 V above threshold, which is too small to move the on-resistance of a gate whose other device conducts.

The same decks take the other columns from ngspice's operating point:

* the channel capacitance ``cgg`` of a device at Vgs = 3.0 V and Vds = 0, divided by the drawn area W L (ngspice's ``cgg`` holds no overlap, and the value per drawn area rises with L because the effective length is shorter than the drawn one);
* the overlap capacitance ``cgso`` per um of width;
* the drain junction capacitance ``capbd`` at zero bias, split into area and sidewall terms by a least-squares solve over the three widths of each length;
* the drain current of a device at Vgs = 0 and Vds = 3.0 V per um of width, at the 125 C corners only;
* the flicker figures from ``.noise`` of a device in saturation at Vgs = 1.5 V and Vds = 2.0 V. The drain current noise density S is read at 1, 10 and 100 Hz (ngspice prints it per root hertz, so it is squared). The kit's flicker falls as :math:`f^{-e}` (its cards set ``ef`` = 0.89 for the nfet and 0.88 for the pfet), so the slope is taken as e = log10((S(1) - S(10)) / (S(10) - S(100))), in which the white floor cancels, and the density at 1 Hz as (S(1) - S(10)) / (1 - 10^-e). Referred to the gate by :math:`g_m^2` and multiplied by ``cox_f_per_um2`` W L, it gives k, so that the input-referred density is k / (Cox W L f^e), the lecture's form in section "Flicker Noise" with the kit's slope;
* the same flicker coefficient of a device in triode, with 0.1 V from drain to source, at Vgs = 1.5 V and 3.0 V. The kit's unified flicker model gives a triode channel a gate-referred density that grows with its overdrive, and its root is close to linear in the overdrive, so the two points give a line k(V_ov) = k_0 (1 + s V_ov)² with the fit's own overdrive;
* the g_m of the saturated device, and its thermal noise read at 1 GHz with the flicker part taken off, as :math:`\gamma` of 4 k T :math:`\gamma` g_m.

Tables
~~~~~~

``tests/cases/fit/CORNER.csv`` holds one row per device, length and width. Its first line names the command that wrote it. The corners are read from ``signoff/amux8.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - column
     - unit
     - meaning
   * - device
     -
     - ``nfet`` or ``pfet``
   * - l_um, w_um
     - um
     - drawn length and width of the fitted device
   * - beta_a_per_v2
     - A/V\ :sup:`2`
     - :math:`\beta` per square, so that :math:`\beta = {}` ``beta_a_per_v2`` W / L
   * - vt0_v, gamma_body, phi2f_v
     - V, V\ :sup:`1/2`, V
     - threshold at Vsb = 0, body-effect coefficient and :math:`2\phi_F`
   * - theta_per_v
     - 1/V
     - mobility degradation
   * - n_slope
     -
     - slope factor of the smooth overdrive
   * - cox_f_per_um2
     - F/um\ :sup:`2`
     - channel capacitance per drawn area at Vgs = 3.0 V
   * - cov_f_per_um
     - F/um
     - gate overlap capacitance to one diffusion, per width
   * - cj_f_per_um2, cjsw_f_per_um
     - F/um\ :sup:`2`, F/um
     - zero-bias drain junction capacitance per area and per perimeter
   * - leak_a_per_um
     - A/um
     - off current at Vgs = 0 and abs(Vds) = 3.0 V per width; blank below 125 C
   * - flicker_k_v2f
     - V\ :sup:`2` F
     - flicker coefficient k in saturation
   * - flicker_exponent
     -
     - slope e of the flicker density, :math:`f^{-e}`
   * - flicker_triode_k_v2f, flicker_triode_slope_per_v
     - V\ :sup:`2` F, 1/V
     - k_0 and s of the triode coefficient k_0 (1 + s V_ov)²
   * - saturation_gm_s_per_um, saturation_gamma
     - S/um
     - g_m per width and :math:`\gamma` of the saturated device
   * - near_error_pct
     - %
     - largest relative error of :math:`g_{d0}` in the fitted range within 0.5 V of threshold, which is from 0.2 V below to 0.5 V above it
   * - strong_error_pct
     - %
     - largest relative error of :math:`g_{d0}` more than 0.5 V above threshold
   * - fit_error_pct
     - %
     - largest relative error of :math:`g_{d0}` over the whole fitted range

``make fit`` rewrites the tables. ``make fit-check``, which CI runs, fits every corner again into ``build/fit/tables`` and fails if any value differs from the committed tables by more than 0.5 %. It also draws :math:`g_{d0}` against Vgs, ngspice against the fit at Vsb = 0, 1 and 2 V, for L = 0.5 um and W = 5 um at tt 27 C, ss -40 C and ff 125 C, into ``build/fit/CORNER.png``.

Fit error
~~~~~~~~~

The committed tables give, over both widths and all four lengths, the largest errors below. In strong inversion the fit holds within 2.6 % for the nfet and 5.6 % for the pfet at every corner. Near threshold it is between 12 % and 37 %, largest at -40 C, because the smooth overdrive has one shape for the whole transition from weak to strong inversion. Each device and corner over 5 % near threshold stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - corner
     - nfet near (%)
     - nfet strong (%)
     - pfet near (%)
     - pfet strong (%)
   * - tt_27
     - 17.6
     - 1.9
     - 23.1
     - 4.9
   * - tt_m40
     - 23.0
     - 2.2
     - 37.1
     - 5.3
   * - tt_125
     - 12.8
     - 2.5
     - 14.6
     - 5.1
   * - ss_m40
     - 21.4
     - 1.8
     - 36.2
     - 5.3
   * - ss_27
     - 17.5
     - 1.9
     - 19.3
     - 4.6
   * - ss_125
     - 14.1
     - 2.3
     - 16.5
     - 4.9
   * - ff_m40
     - 20.6
     - 1.8
     - 31.3
     - 5.3
   * - ff_27
     - 17.8
     - 2.0
     - 25.6
     - 5.1
   * - ff_125
     - 12.8
     - 2.6
     - 14.5
     - 5.3
   * - sf_m40
     - 23.5
     - 2.0
     - 31.4
     - 5.1
   * - sf_27
     - 17.9
     - 1.9
     - 26.7
     - 4.7
   * - sf_125
     - 12.3
     - 2.6
     - 14.0
     - 4.8
   * - fs_m40
     - 21.0
     - 1.7
     - 33.0
     - 5.6
   * - fs_27
     - 17.5
     - 1.9
     - 23.4
     - 5.1
   * - fs_125
     - 12.4
     - 2.3
     - 14.5
     - 5.4

Three fits were run at tt 27 C by ``probes/fit_attempts.py``. Least squares from 0.5 V below threshold gave 41.2 % (nfet) and 90.9 % (pfet) near threshold, where the band then reaches 0.5 V below threshold, and 4.4 % and 9.7 % in strong inversion. Least squares from 0.2 V below threshold, the fit taken, gave 17.6 % and 23.1 % near and 1.9 % and 4.9 % strong. Residuals raised to the eighth power from 0.2 V below threshold, close to a fit of the largest error, gave 12.0 % and 15.3 % near but 4.4 % and 8.8 % strong, so it trades accuracy in strong inversion for a smaller error near threshold and was not taken.

Noise and switch model
----------------------

``switch_sizer.switch`` models one transmission gate from the fit tables, and ``switch_sizer.noise`` holds the noise densities of Integrated Circuits for Phase-Locked Loops, Lecture: Device Noise. Every density is one-sided.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - density
     - model
   * - resistor
     - 4 k T R (section "Thermal Noise of Resistors"); 1 kOhm at 300 K gives 4.07 nV per root hertz
   * - triode channel
     - drain current density 4 k T gamma g_d0 with gamma = 1 (section "Thermal Noise: MOSFET in Triode")
   * - switch
     - gamma 4 k T R_on, because at Vds = 0 the two channels are in parallel and their conductances add to 1 / R_on
   * - flicker
     - k / (Cox W L f^e) at the gate, for a device that carries DC current (section "Flicker Noise", where e = 1); e is the kit's slope, read by the fit
   * - flicker corner
     - f_c = (k g_m / (4 k T gamma Cox W L))^(1/e) (section "Flicker Noise Corner Frequency"); the gamma of each case is given in section "Flicker noise" below

No DC current flows through a switch in the noise bench, whose output is open, so its spot noise carries no flicker term.

The gate's figures are taken as follows, with v the level of the input and the output.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - model
   * - on-resistance
     - 1 / (g_d0n + g_d0p). The nfet sees Vgs = VDD - v and Vsb = v, and the pfet sees abs(Vgs) = v and abs(Vsb) = VDD - v. The peak is the largest value on a 5 mV grid from 0 to VDD.
   * - spot noise
     - sqrt(4 k T R_on) at VDD/2 and at the peak
   * - off capacitance
     - for each device, Cov W plus, for every finger, Cj AD + Cjsw PD with AD = 0.29 um times the finger width and PD = 2 (finger width + 0.29 um), at zero junction bias. A drawn device shares drains between fingers, so this overstates the layout.
   * - channel charge
     - Cox W L Vov of the on device at input level v
   * - injected charge
     - the charge left on a 10 pF load as both gates ramp off over the full swing in 2 ns, largest magnitude over 25 input levels from 0 to VDD (below)
   * - leakage
     - each device's total width times its own per-um off current at 3.0 V, at the 125 C corners
   * - mismatch spread of the peak
     - R_peak^2 sqrt(sum of (dg_d0/dVT sigma_VT)^2) over both devices at the peak, with sigma_VT = A / sqrt(W L). A is read from the kit's ``sw_mm_vth0`` parameters (8.2 mV um for the nfet and 12 mV um for the pfet), whose mismatch moves the threshold only.

A device's per-um figures are those of its finger width, taken linearly in 1/W between the two fitted widths on either side of it, 5 and 14 um or 14 and 30 um. A figure linear in 1/W is a per-finger edge term plus a per-um term, which is how the off current behaves. In the committed fit tables at sf 125 C and L = 0.5 um, the nfet leaks 0.81 nA per um at 5 um and 0.56 nA per um at 14 um, so two fingers of 6 um leak 9.0 nA and one finger of 12 um leaks 7.0 nA. A finger width outside the fitted widths is refused. The 30 um width was added so that the switches can be drawn in fewer fingers (section "Sizing"). Wide fingers conduct less per um near threshold, because the kit's threshold magnitude grows with the finger width. At ss -40 C and L = 0.5 um the fitted pfet threshold is 1.096 V at 5 um, 1.116 V at 14 um and 1.123 V at 30 um.

Injected charge
~~~~~~~~~~~~~~~

While the gates ramp, each channel releases its charge Cox W L Vov half to each side, each gate-drain overlap couples Cov W dVg/dt into the load, and the channels that still conduct pull the load back towards the input source:

.. math::

   C_L \frac{dv}{dt} = \sum_{n,p} s \left( \frac{1}{2} \left| \frac{dQ_{ch}}{dt} \right| + C_{ov} W \frac{V_{DD}}{t_e} \right) - (g_{d0n} + g_{d0p})\, v

with s = -1 for the nfet and +1 for the pfet, t_e the edge time and v the step on the load. Vov and g_d0 are the fit's, with the body effect at the input level. The equation is solved exactly over 200 steps with the current and conductance held over each step. A run of the model at tt 27 C with 50 to 1600 steps moved the charge by less than 1e-5 from 100 steps on. For an abrupt edge the result tends to half the channel charge plus the whole overlap charge. A slower edge leaves less, most at input VDD, where the wide pfet is on. Runs of the injection circuit of ``make compare`` on nfet 14/0.5 and pfet 32 x 10/0.5 at fs 125 C, made while the estimate was chosen and not committed, gave 0.567 pC at 0.1 ns, 0.297 pC at 2 ns and 0.221 pC at 4 ns, against 0.593, 0.314 and 0.231 pC from the model. On the committed gate, ``make compare`` finds the model within 5.3 % at 0.1 ns and 2 ns at every corner (``doc/comparison.md``).

The edge of 2 ns is an assumption about the channel's drivers. With slow edges the worst input level lies inside the range, at 2.25 to 2.75 V, so the model takes the largest magnitude over 25 levels. ``make compare`` checks at every corner that the gate driven by the inv33 pair of ``sizes.toml`` injects at most 5 % more than the 2 ns estimate, so a faster driver must pass that check again. The review of this choice is in the Design review, section "Review of the injected-charge estimate".

Sizing
------

``switch-sizer size`` searches every pairing of an nfet and a pfet with finger widths of 5 to 30 um in 1 um steps, 1 to 4 nfet fingers, 1 to 48 pfet fingers and the four fitted lengths, 2 076 672 pairings in all. A pairing is kept when it meets every row of the limits file that the gate sets, at every corner that the row names, with the margins below. The kept pairing with the fewest device instances is chosen, a tie going to the least gate area (W L summed over both devices) and then to the lower leakage. Each finger extracts as a device instance of its own, and every instance costs load time, memory and Newton iterations in every bench of the extracted block (amux8 reference, section "Extraction cost"), so the switches are drawn in the widest fingers that meet the rows. ``sizes.toml`` gives the instances of one gate and of the eight switches. A 50 Ohm wiring allowance is added to every on-resistance, and the allowed figure is (1 - margin) times the limit. The sizes of the logic cells and gate drivers of ``amux8`` (``inv33``, ``nand2``, ``nand3``, ``nor2``, ``break_delay`` and ``schmitt33``) are fixed, not searched, and are written to ``sizes.toml`` beside the chosen gate, each entry giving the size of every nfet or every pfet of its cell.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - row
     - margin
     - figure of the model
   * - ron_peak
     - 15 %
     - peak at the corner's VDD, plus wiring
   * - ron_lowvdd
     - 20 %
     - peak at 2.7 V, plus wiring
   * - ron_yield_lowvdd
     - 20 %
     - peak at 2.7 V plus z sigma of the peak, plus wiring, against ron_limit. All eight channels must pass together in 95 % of samples, so each passes in 0.95^(1/8), which gives z = 2.49.
   * - noise_100k
     - 30 %
     - sqrt(4 k T (R_on(VDD/2) + 50 Ohm))
   * - leakage_125c
     - 15 %
     - leakage at the row's 125 C corners
   * - charge_injection
     - 30 %
     - injected charge with the 2 ns edge, worst input level

The rows off_isolation and break_before_make are not set by the gate's sizes. Isolation is set by layout coupling, since the devices alone give over 90 dB, and break-before-make by the delay. Stretch rows are not sizing targets. A row with any other figure is an error. When no pairing meets every row, the command prints the pairing that comes closest, with the rows and corners that it fails, and exits with an error.

The fast path combines per-um conductance, slope and charge series of every finger width with numpy, and evaluates the injected charge only where the choice, the infeasibility report and the plot depend on it. Each run checks the chosen gate and three other pairings against the model. On the grid of 307 200 pairings ``make size`` took 13.5 s on one core. On the grid of 2 076 672 pairings the size-check stage of the CI of commit c8f637d took 59 s.

Chosen gate
~~~~~~~~~~~

``make size`` on the committed tables chose nfet 4 x 30/1 um and pfet 25 x 17/0.5 um, 332.5 um^2 of gate area and 29 device instances a gate, 232 in the eight switches. 109 pairings meet every row. The least-area pairing of the earlier rule, nfet 1 x 14/0.5 um and pfet 47 x 5/0.5 um, needs 48 instances a gate.

.. list-table::
   :header-rows: 1
   :widths: 24 14 10 10 14 14 14

   * - row
     - predicted
     - limit
     - margin
     - headroom
     - corner
     - supply
   * - ron_peak
     - 230 Ohm
     - 1000
     - 15 %
     - 77.0 %
     - ss_m40
     - 3.0 V
   * - noise_100k
     - 1.73 nV
     - 5
     - 30 %
     - 65.5 %
     - ss_125
     - 3.0 V
   * - leakage_125c
     - 8.15 nA
     - 10
     - 15 %
     - 18.5 %
     - sf_125
     - 3.0 V
   * - charge_injection
     - 0.347 pC
     - 0.5
     - 30 %
     - 30.6 %
     - sf_125
     - 3.0 V
   * - ron_lowvdd
     - 1154 Ohm
     - 1500
     - 20 %
     - 23.1 %
     - ss_m40
     - 2.7 V
   * - ron_yield_lowvdd
     - 1186 Ohm
     - 1500
     - 20 %
     - 20.9 %
     - ss_m40
     - 2.7 V

The injected charge binds, 0.003 pC inside the 0.35 pC that its margin allows, and the yield row is next, 14 Ohm inside its margin. At L = 1 um the nfet leaks less per um than at 0.5 um, so the rows allow a wide nfet, which lowers the peak at every supply and lets the pfet take fewer, wider fingers. Halving the nfet width (4 x 15/1 um) gives 1666 Ohm at ss -40 C and 2.7 V on ron_lowvdd and 1722 Ohm on the yield row, so both nfet faults fail at that corner. The sizer records these figures in ``sizes.toml`` and never chooses by them. ``build/size/pareto.png`` plots the peak at 2.7 V against leakage and against gate area over the whole grid.

The kit's thermal noise
-----------------------

Both 5 V devices select BSIM4's holistic thermal noise model (``tnoimod = 1``), described in the BSIM4.5.0 MOSFET Model User's Manual, chapter "Noise Modeling", section "Channel Thermal Noise". The model splits the channel noise into a drain current source and a part that is moved to the source side, with the partition factor

.. math::

   \theta = \mathrm{RNOIB} \left(1 + \mathrm{TNOIB}\, L_{eff} \left(\frac{V_{gsteff}}{E_{sat} L}\right)^2\right),
   \qquad E_{sat} L = \frac{2\, v_{sat} L_{eff}}{\mu_{eff}}

At Vds = 0 the device carries no current, so g_m and g_mbs are zero. ngspice's BSIM4v5 noise routine then gives the drain source a density of 4 k T g_ds² (1 - θ²) / (I_ds / V_ds), and gives the source resistance R_s a noise conductance of 1 / (R_s + θ² R_I) in place of 1 / R_s, where R_I = V_ds / I_ds of the channel, the card's ``rdsw`` included. With the drain resistance R_d, the open-circuit density of one finger is

.. math::

   e^2 = 4 k T \left( (1 - \theta^2) R_I + R_d + \frac{R_s^2}{R_s + \theta^2 R_I} \right)

against 4 k T (1 / g_ds + R_s + R_d) from Re(Z_out). R_I lies below 1 / g_ds, because g_ds is I_ds / V_ds times dVdseff / dVds, which at Vds = 0 is V_dsat / (V_dsat + δ) with the card's ``delta`` (0.0246 for the nfet, 0.01 for the pfet). Near threshold, where V_dsat is small, this takes another 12 % off the ratio (0.879 for the nfet finger at tt 27 C and Vgs = 1.0 V). R_s and R_d are about 2 Ohm for a 30 um nfet finger and 12 Ohm for a 17 um pfet finger (``rsh`` times ``nrs`` of the kit's subcircuit). The ratio .noise / 4 k T Re(Z_out) is therefore close to (1 - θ²) V_dsat / (V_dsat + δ). The density turns negative where θ passes 1 in the device that conducts most, and ngspice then prints NaN, the square root of the negative sum.

.. list-table:: noise parameters of the kit's cards (every bin)
   :header-rows: 1

   * - device
     - RNOIB
     - TNOIB (1/m)
     - 1 - RNOIB² at low overdrive
   * - nfet
     - 0.38
     - 7.2e6
     - 0.856
   * - pfet
     - 0.37
     - 3.5
     - 0.863

TNOIB of the pfet is six orders below the nfet's, so the pfet's θ stays at RNOIB and its .noise reads a steady 14 % low. The nfet's θ grows with the square of its overdrive. For the 30/1 um finger (Leff = 0.85 um, TNOIB Leff = 6.1) it reaches 1 at Vgsteff / EsatL = 0.52, which at tt 27 C is a gate drive of about 2.9 V. A single nfet finger of 30/1 um at tt 27 C, input at 0 V, gave θ = 0.386 at Vgs = 1.0 V, 0.482 at 1.6 V, 0.677 at 2.2 V and 0.940 at 2.8 V, solved from the ``.id`` and ``.rs`` terms that ngspice lists for the device.

The tool predicts this density beside its physical one (``switch_sizer.kitnoise``). It never sizes by it. Because the drain current of the finger at Vds = 0 is :math:`\mu_{eff} C_{oxeff} W_{eff} V_{gsteff} V_{DS} / L_{eff}`, the ratio in θ is

.. math::

   \frac{V_{gsteff}}{E_{sat} L} = \frac{g_{che}}{2\, v_{sat}(T)\, C_{oxeff} W_{eff}}

where g_che is 1 / R_I less the card's R_ds(V) = ``rds0`` / (1 + ``prwg`` V_ov). R_I is the fitted finger resistance less R_s and R_d, times V_dsat / (V_dsat + δ), with V_dsat = EsatL V_gst2Vtm / (A_bulk EsatL + V_gst2Vtm) of BSIM4 without R_ds and the fit's body factor 1 + γ / (2 sqrt(2φ_F + V_SB)) as A_bulk. EsatL and R_I depend on each other and are solved by four passes. The card values (RNOIB, TNOIB, ``vsat`` and ``at`` with their length terms, ``rdsw``, ``prwg``, ``wr``, ``delta``, ``lint``, ``wint``, ``toxe``, ``tnom``) are read from the bin that holds the finger in the kit's ``models_fet.spice``, with the corner's ``sw_polycd`` and ``sw_activecd``. v_sat(T) = ``vsat`` - ``at`` (T / Tnom - 1), and C_oxeff is the oxide capacitance with BSIM4's charge centroid at the fitted overdrive. The fingers of both devices add as Thevenin sources through their share of the gate's conductance, S = Σ e_k² (g_k / G)².

Given the channel resistance that ngspice solves, the formula gives θ within 0.1 % of the ngspice figure at Vgs = 1.0, 1.6, 2.2 and 2.8 V at tt 27 C and at the nfet's bias at VDD/4 of tt -40 C and VDD/2 of ss -40 C, and V_dsat / (V_dsat + δ) from ngspice's own V_dsat gives g_ds R_I within 1 %. ``tests/test_kitnoise.py`` checks both at 1.0 and 2.2 V against a second simulation.

The map of ``make noise-map`` (``probes/kit_noise_map.py``) sets the formula, fed by the fit tables, against ngspice for one finger of each device alone, over |Vgs| from 0.6 to 3.6 V and |Vsb| from 0 to 2 V at every corner. It is plotted in ``doc/kit_noise_map.png`` and summed up in ``tests/cases/compare/kit_noise_map_summary.csv``. In the run of ``make noise-map`` on the tree of commit a35f5f4, the ratio never reaches 0.9. Its greatest is 0.756 to 0.799 for the nfet and 0.837 to 0.845 for the pfet. The nfet's .noise turns NaN at Vsb = 0 from |Vgs| of 2.2 to 2.4 V at -40 C and 2.9 to 3.1 V at 27 C, and never at 125 C. Wherever the channel sets Re(Z_out) (within 5 % of 1 / g_ds + R_s + R_d), the formula's ratio lies within 0.046 of ngspice's for the nfet and within 0.027 for the pfet, at every corner, and it is negative at 142 of the 144 points where .noise prints NaN. The two others lie at the edge of the NaN region at tt and ff -40 C. Below threshold, Re(Z_out) at 100 kHz is set by the device's capacitances, and the ratio has no meaning there.

On the gate of ``sizes.toml``, in the recorded run of ``switch-sizer compare --out build/compare --doc doc/comparison.md --record`` on the tree of commit 0dc26fe, the kit's density agrees with .noise within 10 % at 80 of the 90 points, from -4.1 % to +6.4 %, and is negative at the 8 points where .noise prints NaN. It misses at 2 points, at the input 0 of ss and fs at 27 C. There the nfet's θ is close to 1 and the density nearly cancels: ngspice gives 6.9e-21 and 2.4e-20 V²/Hz against 6.1e-19 from 4 k T R_on, and the tool 1.0e-20 and 2.8e-20, so no relative tolerance holds. Both are listed in ``tests/cases/compare/kit_noise_misses.csv`` and in ``signoff/pending``. The remaining error comes from the fit's conductance, which the density amplifies near θ = 1. At tt -40 C and VDD/4 the fit reads the nfet finger 4.4 % high in resistance (170.1 against 162.9 Ohm), which lowers θ from 0.797 to 0.756.

A designer should read .noise of this kit at Vds = 0 as the holistic model's partition of the channel noise, not as the switch's thermal noise. 4 k T Re(Z_out) is the switch's noise, and the tool's physical density 4 k T R_on matches it within 3.0 %.

Comparison with ngspice
-----------------------

``make compare`` builds the static gate of ``sizes.toml`` at each of the 15 corners, every finger an instance of its own, drawn like the fit's devices, and compares each figure of the model with ngspice. One deck per corner holds every circuit below. The mismatch deck holds 40 copies of the gate under the ``ss_mm`` section with seed 1, at 2.7 V.

.. list-table::
   :header-rows: 1
   :widths: 20 56 12

   * - figure
     - reference
     - tolerance
   * - on-resistance
     - DC sweep with the output held 1 mV from the input, at the corner's VDD and at 2.7 V, at 0, VDD/4, VDD/2, 3 VDD/4, VDD (25 mV sweep) and the peak (25 mV sweep refined at 5 mV within 0.1 V of the model's peak)
     - 10 %
   * - noise, Re(Z_out)
     - 4 k T Re(Z_out) from an AC analysis at 100 kHz with a current into the open output, exact at equilibrium
     - 10 %
   * - noise, .noise
     - ngspice .noise at 100 kHz, output open, against 4 k T R_on; misses are listed, see below
     - 10 %
   * - noise, kit density
     - the same .noise against the kit's holistic density of the section above; a negative density where .noise prints NaN agrees, misses are listed
     - 10 %
   * - off capacitance
     - AC at 1 MHz of each device off at zero junction bias, the nfet at 0 V and the pfet at VDD
     - 25 %
   * - injected charge
     - transient into 10 pF with both gates ramped in 0.1 ns and in 2 ns, largest magnitude over the five levels and the model's worst levels
     - 15 %
   * - injected charge, driven
     - the same with the gates driven by the inv33 pair from an abrupt select edge; the 2 ns estimate may exceed it and may fall short by 5 % at most
     - 5 %
   * - leakage
     - operating point at 125 C with 3.0 V across the off gate, larger input current of the two polarities
     - 15 %
   * - mismatch spread
     - sample standard deviation of the 40 peaks
     - 35 %

Every tolerance fails a factor of 2. The 40-sample spread has a standard error of about 11 %. In a run of ``make compare`` on the start sizes (nfet 2 x 6/0.5 um, pfet 20 x 14/0.5 um), before the sizer rewrote ``sizes.toml``, the off capacitance read 16 % to 20 % above the model at tt, ff and fs 125 C, where the off pfet adds capacitance that the on-state overlap of the fit does not hold. The gate of 1 x 14/0.5 um and 47 x 5/0.5 um read within 7.2 %, and the gate of 4 x 30/1 um and 25 x 17/0.5 um reads within 14.6 % in the run of ``make compare`` on commit 589fae1.

``make compare`` writes ``build/compare/compare.csv`` and ``doc/comparison.md``, and exits non-zero on any miss of a row marked as gating there. The .noise points are judged against two lists, ``tests/cases/compare/noise_misses.csv`` for 4 k T R_on and ``tests/cases/compare/kit_noise_misses.csv`` for the kit's density, both written by ``switch-sizer compare --record`` from one run. A miss that is not listed fails, and so does a listed point that agrees. All 90 points miss 4 k T R_on (8 of them NaN), because .noise reads 1 - θ² of the channel noise, as the section above explains. Each listed point stands in ``signoff/pending``, and ``--record`` prints those rows. ``doc/comparison.md`` gives both of the tool's densities beside .noise and 4 k T Re(Z_out) at every point.

The faults gamma_two_thirds and four_kt_over_r (``tests/faults/``) each change ``switch_sizer/noise.py`` in a copy, and ``signoff`` runs ``make compare`` on that copy, which must print "noise_zout points miss 4kT Re(Zout)". ``tests/test_compare.py`` applies the gamma = 2/3 patch to a copy of the package and shows that all six points of ff 27 C miss Re(Z_out).

Attempts at a valid .noise figure
---------------------------------

Section "The kit's thermal noise" explains why .noise misses 4 k T R_on at all 90 points of ``make compare``. ``probes/noise_attempts.py`` makes three attempts to obtain a .noise figure that can be set against 4 k T Re(Z_out). Each attempt is run at the 15 corners and at the six levels of ``make compare``, in one ngspice run per corner and attempt, and every deck also computes 4 k T Re(Z_out) of the kit's gate from an AC analysis at 100 kHz with a current into the open output, which is the reference.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - attempt
     - circuit
     - figure
   * - 1, bias
     - 10 mV or 100 mV across the switch, the output fed through 100 kOhm from a DC source set from the model's R_on, so that g_m is no longer zero
     - the switch's own thermal sources from the per-device summary of .noise, referred to the open switch, against 4 k T Re(Z_switch) at the same bias
   * - 2, tnoimod = 0
     - the gate built of a copy of both cards with the charge-based thermal noise, :math:`4 k T \mu_{eff} |Q_{inv}| / (L_{eff}^2 + \mu_{eff} |Q_{inv}| R_{ds})`, which does not depend on g_m
     - .noise at the open output against 4 k T Re(Z_out)
   * - 3, shares
     - each device alone, the other removed, at the gate's bias, to see whether the two devices in parallel disturb each other's noise
     - :math:`S_n (g_n/g)^2 + S_p (g_p/g)^2` with :math:`g = g_n + g_p`, each g the real part of the device's own admittance at 100 kHz, against 4 k T Re(Z_out)

In attempt 1 the bias measured across the switch lies between 9.9 and 10.4 mV and between 85 and 109 mV. The feed resistor's noise does not enter the figure, and its admittance is taken off the node's AC impedance to give Z_switch. The unified flicker source (1overf) is zero at Vds = 0 but not under bias, where it reaches 0.3 % to 6 % of the reference at 10 mV and 31 % to 630 % at 100 mV, so it is left out of the figure and written beside it in ``build/noise-attempts/attempts.csv``. The copy of attempt 2 is written at run time under ``build/noise-attempts`` from the kit's ``models_fet.spice``. It holds the subckts of both devices with the suffix ``_tnoimod0`` on their names and tnoimod = 0 on each of the 56 nfet and 49 pfet cards, every other line unchanged. It is never committed, and the sign-off and ``make compare`` use only the kit's cards.

The probe fails on a missing or garbled figure and on any of the checks below. A NaN figure, which is how ngspice reports a negative density, counts as a miss.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - check
     - tolerance
   * - the switch's sources and the feed resistor add up to the total output density (attempt 1)
     - 0.01 %
   * - the feed resistor's density equals :math:`4 k T |Z_{node}|^2 / R` (attempt 1)
     - 0.1 %
   * - the copied cards give the kit's Re(Z_out) (attempt 2)
     - 0.001 %
   * - 4 k T / (g_n + g_p) equals the reference (attempt 3)
     - 0.1 %
   * - the shares equal the whole gate's .noise in the same deck, and are NaN at the same points (attempt 3)
     - 1 %

``python3 probes/noise_attempts.py --out build/noise-attempts`` on commit 6b5de99 made 45 ngspice runs, three at a time, in 292 s, and wrote the summary ``tests/cases/compare/noise_attempts.csv``. The counts are of the 90 points within 10 % of the reference.

.. list-table::
   :header-rows: 1

   * - attempt
     - within 10 %
     - NaN
     - differences (%)
   * - 1, 10 mV
     - 0
     - 8
     - -97.8 to -15.3
   * - 1, 100 mV
     - 14
     - 7
     - -92.9 to +6.2
   * - 2, tnoimod = 0
     - 81
     - 0
     - -1.1 to +14.4
   * - 3, shares
     - 0
     - 8
     - -98.9 to -15.5

The tables give, per corner, the difference of largest and of least magnitude in percent, with the NaN points counted apart. For attempt 1 the difference is from 4 k T Re(Z_switch) at the attempt's own bias.

.. list-table:: Attempt 1, bias
   :header-rows: 1

   * - corner
     - 10 mV largest (%)
     - 10 mV least (%)
     - 10 mV NaN
     - 100 mV largest (%)
     - 100 mV least (%)
     - 100 mV NaN
   * - tt_27
     - -36.5
     - -15.7
     - 1
     - -92.9
     - +1.1
     - 0
   * - tt_m40
     - -62.8
     - -16.1
     - 1
     - -43.2
     - +0.8
     - 1
   * - tt_125
     - -47.6
     - -15.3
     - 0
     - -39.7
     - -4.8
     - 0
   * - ss_m40
     - -57.9
     - -16.0
     - 1
     - -38.4
     - -7.4
     - 1
   * - ss_27
     - -97.8
     - -15.6
     - 0
     - -86.1
     - +3.8
     - 0
   * - ss_125
     - -45.4
     - -15.3
     - 0
     - -37.6
     - -2.8
     - 0
   * - ff_m40
     - -68.3
     - -16.2
     - 1
     - -48.6
     - +2.8
     - 1
   * - ff_27
     - -38.6
     - -15.8
     - 1
     - -25.1
     - -1.8
     - 1
   * - ff_125
     - -50.0
     - -15.4
     - 0
     - -42.1
     - -6.4
     - 0
   * - sf_m40
     - -72.3
     - -16.0
     - 1
     - -52.9
     - -12.1
     - 1
   * - sf_27
     - -40.0
     - -15.6
     - 1
     - -26.7
     - -0.8
     - 1
   * - sf_125
     - -50.8
     - -15.3
     - 0
     - -43.0
     - -2.7
     - 0
   * - fs_m40
     - -54.7
     - -16.2
     - 1
     - -34.8
     - +6.2
     - 1
   * - fs_27
     - -94.9
     - -15.7
     - 0
     - -83.1
     - -1.7
     - 0
   * - fs_125
     - -44.6
     - -15.4
     - 0
     - -36.7
     - -6.6
     - 0

.. list-table:: Attempt 2, tnoimod = 0
   :header-rows: 1

   * - corner
     - largest (%)
     - least (%)
   * - tt_27
     - +9.0
     - +1.1
   * - tt_m40
     - +13.1
     - +1.3
   * - tt_125
     - +6.7
     - +1.0
   * - ss_m40
     - +14.4
     - -0.2
   * - ss_27
     - +8.7
     - -0.5
   * - ss_125
     - +5.8
     - -0.8
   * - ff_m40
     - +12.7
     - +3.2
   * - ff_27
     - +9.6
     - +3.2
   * - ff_125
     - +7.6
     - +3.1
   * - sf_m40
     - +13.9
     - +1.3
   * - sf_27
     - +9.3
     - +1.1
   * - sf_125
     - +6.8
     - +1.0
   * - fs_m40
     - +12.5
     - +1.2
   * - fs_27
     - +8.8
     - +1.1
   * - fs_125
     - +6.5
     - +0.9

.. list-table:: Attempt 3, shares
   :header-rows: 1

   * - corner
     - largest (%)
     - least (%)
     - NaN
   * - tt_27
     - -37.7
     - -15.9
     - 1
   * - tt_m40
     - -64.5
     - -16.3
     - 1
   * - tt_125
     - -48.4
     - -15.6
     - 0
   * - ss_m40
     - -59.5
     - -16.3
     - 1
   * - ss_27
     - -98.9
     - -15.9
     - 0
   * - ss_125
     - -46.1
     - -15.5
     - 0
   * - ff_m40
     - -69.9
     - -16.4
     - 1
   * - ff_27
     - -39.8
     - -16.0
     - 1
   * - ff_125
     - -50.8
     - -15.6
     - 0
   * - sf_m40
     - -73.9
     - -16.3
     - 1
   * - sf_27
     - -41.1
     - -15.9
     - 1
   * - sf_125
     - -51.6
     - -15.6
     - 0
   * - fs_m40
     - -56.3
     - -16.4
     - 1
   * - fs_27
     - -96.0
     - -16.0
     - 0
   * - fs_125
     - -45.4
     - -15.6
     - 0

Attempt 2 gives the best figure. It reads from 1.1 % below to 14.4 % above the reference, never NaN. Its 9 misses all lie at -40 C, at VDD/2 and the model's peak (only the peak at fs -40 C), where it reads 12.1 % to 14.4 % high. At 10 mV, g_m is still too small to make up the :math:`\theta^2` part, and attempt 1 reads about as low as the unbiased .noise. At 100 mV its 14 points within 10 % all lie at VDD/2, it still reads up to 93 % low elsewhere, and the bias moves 4 k T Re(Z_switch) by -30 % to +19 % from the unbiased reference, so it cannot stand for the noise at Vds = 0. The shares of attempt 3 equal the whole gate's .noise within 0.01 % at every finite point and are NaN at the same 8 points, so the two devices do not disturb each other and the fault lies in each card's own channel source. The whole gate's .noise in that run also agrees within 0.05 % with the figures listed in ``tests/cases/compare/noise_misses.csv``.

Flicker noise
-------------

``switch_sizer.flicker`` predicts flicker noise from the fit tables and the densities of ``switch_sizer.noise``. A device's gate-referred density is the lecture's k / (Cox W L f) of section "Flicker Noise" with the kit's slope, k / (Cox W L f^e), where W is the total width because the fingers' sources are uncorrelated. The kit's unified flicker model (``fnoimod`` = 1) refers a different k to the gate in triode than in saturation, so the fit gives both (section "Data and fit"). k, e and Cox are taken at the device's finger width, linear in 1/W between the fitted widths like its other figures. Two circuits are predicted, a gate that carries DC current and one finger of each device in saturation.

Gate carrying DC current
~~~~~~~~~~~~~~~~~~~~~~~~

Both devices are on (nfet gate at VDD, pfet gate at 0), a source holds the input at VDD/2, and a resistor R_L loads the output to ground. R_L is chosen so that the model leaves V_sw = 0.1 V across the gate, which keeps the gate close to its use near Vds = 0. Each device's drain current is its fitted conductance integrated along the channel,

.. math::

   I_D = \int_{v_{out}}^{v_{in}} g_{d0}(v)\, dv,

where :math:`g_{d0}(v)` is the conductance of the device with source and drain at v, body effect included, taken by 32-point Gauss-Legendre quadrature. The transconductance :math:`g_m` is the change of :math:`I_D` for a threshold shift of 1 mV either way, and the device's conductance seen from the output is :math:`g_{d0}(v_{out})`. The triode coefficient is taken at the overdrive of the channel's middle, k = k_0 (1 + s V_ov)². A gate-referred source :math:`v_n` of a device drives the drain current :math:`g_m v_n` into the output node. The input source is an AC ground, so the output sees

.. math::

   g_{total} = g_{d0n}(v_{out}) + g_{d0p}(v_{out}) + 1/R_L, \qquad
   S_{out}(f) = \sum_{n,p} \frac{k}{C_{ox} W L f^e} \left(\frac{g_m}{g_{total}}\right)^2 .

A channel in triode has the thermal current density :math:`4kT\gamma g_{d0}` with :math:`\gamma = 1` (Integrated Circuits for Phase-Locked Loops, Lecture: Device Noise, section "Thermal Noise: MOSFET in Triode"). With DC current flowing, :math:`g_{d0}` is taken as :math:`I_D/V_{sw}`, the mean conductance along the channel, which tends to the lecture's value as V_sw goes to 0. Setting the flicker current :math:`g_m^2 k/(C_{ox} W L f^e)` equal to it gives the corner

.. math::

   f_c = \left(\frac{k\, g_m^2/g_{d0}}{4kT\, C_{ox} W L}\right)^{1/e},

which is the formula of section "Flicker Noise Corner Frequency" with :math:`g_m` replaced by :math:`g_m^2/g_{d0}`, :math:`\gamma = 1` and the kit's slope. Because :math:`g_m/g_{d0}` is about :math:`V_{sw}/V_{ov}`, the corner of a switch lies far below that of the same device in saturation.

Finger in saturation
~~~~~~~~~~~~~~~~~~~~

One finger of each device is held at abs(Vgs) = 1.5 V and abs(Vds) = 2.0 V with source and bulk at 0, the bias at which the fit takes k, g_m and :math:`\gamma`. Its gate-referred density is k / (Cox W L f^e), its thermal current 4 k T :math:`\gamma` g_m, and its corner :math:`(k g_m / (4kT\gamma C_{ox} W L))^{1/e}`.

The corner takes the kit's own :math:`\gamma` in saturation, as the fit reads it, in place of the lecture's 2/3 (section "Thermal Noise: MOSFET in Saturation"). The kit's holistic thermal model gives neither device the long-channel value: over the 15 corners and the fitted geometries its :math:`\gamma` is 1.07 to 1.94 for the nfet and 0.38 to 0.54 for the pfet, against the g_m of the operating point. With 2/3, the pfet's corner read 11 to 16 times too low. Since this circuit sits at the fit's own bias and the nfet finger (30/1 um) is a fitted geometry, its rows check the fit's reading and its blend in width (the pfet finger of 17 um lies between the fitted 14 and 30 um), not an independent model.

Reference and results
~~~~~~~~~~~~~~~~~~~~~

``make compare`` holds both circuits in every corner deck. ``noise v(fout) vfin dec 5 1 1e9 1`` and its twin on the saturated fingers print each device's .1overf and .id terms at the output. The loaded gate's output is fout, and each saturated finger's drain current reaches the output through a current-controlled source of 1 Ohm. A corner is the frequency where a device's .1overf term falls to its .id term, interpolated linearly in log f and log density between points of the grid. The reference corner compares .1overf with .id, the kit's own thermal term, because that is where the kit's flicker meets its white noise. The thermal rows compare the two thermal figures on their own, so that a corner miss can be told apart from a thermal one.

.. list-table::
   :header-rows: 1
   :widths: 18 26 40 8 8

   * - figure
     - tool
     - ngspice
     - tolerance
     - gates
   * - gate, 10 Hz and 100 Hz
     - :math:`S_{out}`
     - .1overf summed in power over every finger
     - 35 %
     - listed
   * - gate, corner
     - :math:`f_c` of each device
     - crossing of the device's .1overf and .id terms
     - 35 %
     - listed
   * - gate, thermal
     - :math:`4kT I_D/V_{sw}` of each device
     - .id summed over the device's fingers, times :math:`1/\mathrm{Re}(Z_{out})^2` with Z_out from AC at 10 Hz and 1 A into fout
     - 10 %
     - listed
   * - finger, 10 Hz and 100 Hz
     - k / (Cox W L f^e)
     - .1overf over :math:`g_m^2` of the operating point
     - 35 %
     - yes
   * - finger, corner
     - :math:`(k g_m/(4kT \gamma C_{ox} W L))^{1/e}`
     - crossing of the finger's .1overf and .id terms
     - 35 %
     - yes
   * - finger, thermal
     - :math:`4kT \gamma g_m`
     - .id
     - 10 %
     - yes

The flicker tolerance of 35 % is the loosest in use, and the thermal rows take the 10 % of the other thermal comparisons, so a factor of 2 fails every row in either direction. The finger's rows agree at every corner and gate. The gate's rows miss at some corners. Their misses are listed in ``tests/cases/compare/flicker_misses.csv``, written by ``switch-sizer compare --record``, and in ``signoff/pending``, and ``make compare`` fails on a miss that is not listed and on a listed point that agrees.

The recorded run of ``switch-sizer compare --out build/compare --doc doc/comparison.md --record`` on the tree of commit 0dc26fe gives the differences of the tool from ngspice below, over the 15 corners.

.. list-table::
   :header-rows: 1
   :widths: 20 22 22 22

   * - figure
     - nfet (%)
     - pfet (%)
     - misses
   * - gate, 10 Hz
     - +5.5 to +40.7 (sum of both)
     -
     - ss 27 C, fs -40 C
   * - gate, 100 Hz
     - +5.4 to +40.4 (sum of both)
     -
     - ss 27 C, fs -40 C
   * - gate, corner
     - +0.8 to +50.0
     - -53.5 to +1.3
     - nfet at fs -40 C, pfet at tt, ss and sf -40 C
   * - gate, thermal
     - -13.8 to +9.3
     - -9.7 to +16.0
     - nfet at fs -40 C, pfet at tt, ff and fs 125 C and fs 27 C
   * - finger, 10 Hz and 100 Hz
     - -0.0 to +0.0
     - -0.0 to +0.2
     - none
   * - finger, corner
     - -0.5 to -0.4
     - -1.2 to -0.5
     - none
   * - finger, thermal
     - +0.3 to +0.4
     - +0.4 to +1.1
     - none

Before the fit read the kit's slope, with k taken as (S(1 Hz) - S(10 Hz)) / 0.9 for a 1/f density, the finger read 25 % low at 10 Hz and 42 % to 45 % low at 100 Hz, and with the saturated k in triode the gate read 46 % to 154 % high at 10 Hz (``make compare`` on commit bed7541). ``probes/flicker_parts.py`` breaks the gate's figures down at every corner: in triode at the gate's bias the kit's gate-referred flicker is 0.33 to 0.74 times its value in saturation, the model's Z_out is 0.5 % to 12 % above ngspice's, which adds up to 25 % in power and sets most of the remaining excess of the gate's density, and the kit's .id with 0.1 V across the gate is 0.86 to 1.10 times 4kT I_D/V_sw, which sets the thermal misses.

