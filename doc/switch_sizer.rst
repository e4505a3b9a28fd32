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

``switch-sizer fit`` writes one deck per corner and device. Each deck holds eight geometries, L = 0.5, 0.6, 0.8 and 1.0 um at W = 5 and 14 um, each a single finger with 0.29 um of diffusion at both ends. For every geometry, one device has its drain at +10 mV and a twin at -10 mV, and :math:`g_{d0}` is the difference of their drain currents over 20 mV. A nested DC sweep takes Vgs from 0 to 3.6 V in 50 mV steps and Vsb from 0 to 3.0 V in 250 mV steps.

The six parameters are fitted by least squares on the logarithm of :math:`g_{d0}`, so that every point weighs by its relative error. The fitted range holds the points with Vgs at least 0.2 V below the fitted threshold and with Vgs + Vsb at most 3.6 V. The range is taken again from each new threshold until it no longer changes. Points further below threshold are left out because their conductance is under 1 % of the value 0.5 V above threshold, which is too small to move the on-resistance of a gate whose other device conducts.

The same decks take the other columns from ngspice's operating point:

* the channel capacitance ``cgg`` of a device at Vgs = 3.0 V and Vds = 0, divided by the drawn area W L (ngspice's ``cgg`` holds no overlap, and the value per drawn area rises with L because the effective length is shorter than the drawn one);
* the overlap capacitance ``cgso`` per um of width;
* the drain junction capacitance ``capbd`` at zero bias, split into area and sidewall terms by a least-squares solve over the two widths of each length;
* the drain current of a device at Vgs = 0 and Vds = 3.0 V per um of width, at the 125 C corners only;
* the flicker coefficient from ``.noise`` of a device at Vgs = 1.5 V and Vds = 2.0 V. The drain current noise density is read at 1 Hz and 10 Hz (ngspice prints it per root hertz, so it is squared), the difference of the two powers over 1/(1 Hz) - 1/(10 Hz) removes the white part, and it is referred to the gate by :math:`g_m^2` and multiplied by ``cox_f_per_um2`` W L, so that the input-referred density is k / (Cox W L f) as in the lecture's section "Flicker Noise".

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
     - flicker coefficient k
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
