.. ==============================================================================
.. lane_cost.rst  attempts at the lane's CPU time
.. ==============================================================================

Lane cost attempts
==================

The aim is a transistor lane below 1.5 CPU seconds a bit, so that the
sign-off fits in 30 minutes on 8 cores, without a coarser time step than the
kit needs or a lighter flop view than the one whose delay was checked. The
lane prints deck_cpu_s_per_bit (its transistor deck's CPU time over the bits
it simulates) and lane_cpu_s_per_bit (the whole bench, clock path, model and
logic included, over the 254 bits compared).

Every run below is ngspice 45 on the typical lane deck written by the
sign-off run of commit c0adbee, stopped early, one thread, with `rusage all`
at the end, while four to seven other runs shared the machine. The step
stays at its 1 ps maximum almost throughout (1779 accepted points in
1.5 ns), so the cost is set by the work per point.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 1
     - Where the time goes.
     - 280 s for 1.5 ns: device evaluation 251 s (90%), factoring 13 s,
       solving 3 s, 3.3 Newton iterations a point, 14880 equations.
     - deck as written, stop 1.5 ns
   * - 2
     - The trim path's 865 ladder devices left out (comp_en is low in the
       lane, so the string is off).
     - 224 s against 280 s (−20%). The far end moved by at most 0.017 mV.
       Not taken: the lane would no longer be the whole slice.
     - slice copy without the trim path, stop 1.5 ns
   * - 3
     - Gear integration in place of trapezoidal.
     - 281 s against 275 s for 1.0 ns, 4066 against 3931 iterations.
       Not taken.
     - ``.option method=gear``, stop 1.0 ns
   * - 4
     - Looser Newton tolerances (vntol 1e-5, then also abstol 1e-10).
     - 266 s and 259 s against 275 s (−3% and −6%). Not taken, because the
       gain does not pay for checking every bench at new tolerances.
     - ``.option vntol=1e-5`` and ``vntol=1e-5 abstol=1e-10``, stop 1.0 ns

The deck evaluates about 5300 BSIM-CMG instances through OSDI at every
Newton iteration, and the 80 launch flops hold about 2000 of them. With the
step at the kit's 1 ps and no bypass for OSDI devices, the options above
cannot reach the aim. The lane's settling (12 symbols and 0.6 ns of tail
around 127 symbols, about 2.3 of its 7.4 ns) and its own clock-path run
(1.86 ns) are what remain, and neither was shortened.
