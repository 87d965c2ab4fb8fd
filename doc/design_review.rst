Design review
=============

Second review of the plan
-------------------------

Three cases came from a second reading of the plan and the specification. Each holds for the plan as written. None could be simulated yet, because the residue stage is not built, so each rule now stands in ``doc/mdac.md`` and the case on the pending row ``brief:bench:residue``.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Fix
   * - 1
     - The residue bench's three sequences give a second residue equal to the first, so C1 does not move in the second amplify and a stage that never reconnects C1 still passes.
     - Sequences with a zero first residue, then the second code forced to +1 and to -1, both in settle_error_mv.
   * - 2
     - Only settling is limited. Slow input switches leave the sampled value short (40 kOhm into 0.21 pF leaves 8.6 mV after 40 ns, a 17 mV residue error) while the output settles cleanly.
     - A residue_error_mv row against the ideal residue, with the capacitors started at the opposite full scale, applied in the sizer too.
   * - 3
     - The port table does not say who gates the DAC selects. A latched one-hot code leaves a select on into resample and sampling, where it fights the op-amp or shorts the input to a reference.
     - The driver gates the selects, one on during amplify only, and the benches drive them so.
