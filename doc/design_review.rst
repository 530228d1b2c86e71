Design review
=============

The findings DR1 to DR13 come from reading the plan before any circuit existed, and the plan was fixed before design work began. A second reading of the plan and the specification added the cases R1 to R3. The table gives each failing case, its severity, the fix, and the test or run that covers it now. Where the covering part is not built yet, the finding's key stands in ``signoff/pending``. The sensor and supply benches are written, but no 200-cycle run of them has yet gone through a whole conversion, so the figures they print are not measured yet and their rows stand in ``signoff/pending`` too.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - No block made the common-mode levels, and the element's ground had no port. With the adder reset to 0.7 V on both plates, the summing node fell to about 0.57 V at the strobe, below the preamplifier's headroom at ss, −40 °C.
     - Serious
     - The ``reference`` cell makes vcmi, vcmo and vcmp from one PTAT current. The element has the port ``vss_sense``. The adder's input plates are held at vcmo and its summing nodes at vcmp in φ1.
     - The sensor bench prints ``vcmi_v``, ``vcmo_v``, ``vcmp_v``, both integrators' output common modes and ``pre_tail_v`` at every corner and temperature. The stability bench prints the reference levels and the first OTA's tail headroom.
   * - DR2
     - The input swap does not cancel the OTA's offset, which moves μ by 0.71·10⁻³ per millivolt.
     - Serious
     - The first OTA's input pair is sized for σ(Vos) ≤ 0.5 mV. The model is to carry the offset measured with mismatch, and to choose the R3 code on the converter's μ.
     - The stability bench prints ``vos_mv``. The model bench that reads it is not built yet (``cistherm:spec:error_2pt`` in the pending list).
   * - DR3
     - The first decision after a reset sees exactly zero input, so an unresolved comparator could put an unknown into sel and the decimator.
     - Serious
     - sel is forced to 0 in the first counted cycle, the decimator sums the applied sel, and bs is read as ``bs === 1``.
     - ``tests/test_ctrl.py`` drives bs to x and checks sel. The sensor bench starts from power-up and compares ``data`` with its own sinc2 of the strobed bits (``data_mismatch``). The Icarus reset test of the logic row ``logic_reset`` is not built yet.
   * - DR4
     - rst_int release and a sel change could reach the switches while a phase is on, leaving a start error of 87.5 mV in y1.
     - Serious
     - sel and rst_int pass through gap latches that are open only while φ1 and φ2 are both low. The reset acts in φ1 of the first counted cycle.
     - The sensor bench prints ``control_edge_ns``, the shortest time from an applied control edge to a phase edge, and ``controls_in_phase``, the number of control edges that fall while a phase is on, at every corner.
   * - DR5
     - The 25 and 125 °C trim extrapolates curvature to −40 °C, where a quadratic term leaves 4.3 times its mid-span value.
     - Serious
     - Vref drifts by 0.5 % or less at the typical corner, and the reading equation carries one fixed second-order term.
     - The model bench's ``error_2pt`` row, not built yet.
   * - DR6
     - Sinc2 quantization of two independent 200-cycle readings could use half of the supply row.
     - Serious
     - The supply bench reads μ with the integrators' final residue added.
     - The supply row. ``python/cistherm/sinc2.py`` closes the ideal conversion exactly, which ``tests/test_sinc2.py`` checks.
   * - DR7
     - The trim range was overstated once the step limit applies, and a single-unit reference branch with a small amplifier pair gives about 2.8 % σ of μ.
     - Serious
     - A uniform 1.5 % step (±11.25 %), a reference branch of at least two units, an amplifier pair with σ(Vos) ≤ 0.5 mV, and μ at the middle code within ±10 %.
     - The trim rows with ten mismatch seeds at every corner. The trim bench prints ``mu_mid``.
   * - DR8
     - With reversal the second integrator would have k2 = 1 and cross-connect to y1 while the first integrates.
     - Minor
     - The second integrator is a plain delaying integrator in its own netlist.
     - The sensor bench's agreement of ``mu`` with the input ratio (``mu_error``).
   * - DR9
     - Shorting Ci for reset puts the OTA inputs at 0.55 V, leaving the input pair's tail about 16 mV at ss, −40 °C.
     - Minor
     - The reset ties each Ci plate to its own common mode.
     - The sensor bench prints ``vin1_first_v``, the lowest input common mode of the first integrator in the first five cycles.
   * - DR10
     - No 200-cycle run produced data or done, so the decimator was never checked against the transistor bitstream.
     - Minor
     - The logic has the parameter CYCLES, 200 in the whole-circuit benches.
     - The sensor bench's ``data_mismatch``.
   * - DR11
     - The supply budget assumed that the Vptat and Vref output currents track, but their drains sit 0.4 V apart.
     - Minor
     - Each output current may move by 0.1 %, and the two by 0.1 % against each other.
     - The supply row.
   * - DR12
     - The extrapolation to −40 °C doubles the noise of the trim-point readings.
     - Minor
     - Four readings are averaged at each trim point.
     - The model's trim tests and ``error_2pt``, not built yet.
   * - DR13
     - The planted-fault CPU time was undercounted, and a conversion had 1025 cycles.
     - Minor
     - The CPU table was corrected, and the reset moved into φ1 of the first counted cycle.
     - ``tests/test_ctrl.py`` checks that a conversion of CYCLES cycles gives the double sum with the first cycle at 0. The CI time is recorded in the README.
   * - R1
     - OTA gain, settling, offset and leakage simulated at one temperature per corner look constant to the model, so the offset fit removes an error that the real trim turns into a wrong gain. Leakage of +4 °C at 125 °C only would leave 2.5 °C at −40 °C.
     - Serious
     - The model's block simulations must run at −40, 25 and 125 °C in every corner with the same mismatch seed, and the model interpolates them at each conversion temperature.
     - The model bench, not built yet (``cistherm:spec:error_2pt``).
   * - R2
     - The start-up row passed when the element never started, because a core stuck near zero current has a constant Vptat.
     - Serious
     - The startup bench reports a settling time only when the final Vptat is within 1 % of the element's DC working value at the same corner and code and the start-up branch is off.
     - The startup bench and its row ``startup``.
   * - R3
     - The handshake was undefined, so a host holding start high could start a second conversion and read a partial sum.
     - Serious
     - One conversion runs per rising start, start is ignored while busy, and done and the data register hold until the next accepted start.
     - ``tests/test_ctrl.py`` holds start high through and after a conversion and raises it again while busy.
