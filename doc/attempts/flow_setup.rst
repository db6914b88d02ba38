.. ==============================================================================
.. flow_setup.rst  attempts at the logic's setup slack in the flow
.. ==============================================================================

Flow setup attempts
===================

The row asks for no negative setup slack in the routed logic at the kit's
slow and fast Liberty corners with a 5% derate, 640 ps a load cycle and
1280 ps a word cycle. At the slow corner (SS, 0.63 V, 100 °C) a flop's
clock-to-output is about 106 ps and a gate 40 to 60 ps, so a load cycle holds
about ten gate levels. The yosys ABC script of the stock flow carries no delay
target: ABC maps each module against its own worst path and then relaxes
every shorter path of that module up to the same depth, so one long path
slows a whole module.

The standalone figures below come from the stock flow's synthesis of one
module with the slow Liberty, a 640 ps clock, input and output delays of
zero and a 5% derate, timed by OpenSTA on the synthesis netlist before
placement. The flow figures come from the flow bench or from runs of the
stock flow with the project's configuration, as named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was tried
     - Figure
     - Run
   * - 0
     - The first RTL, before the rebuild.
     - -2.5 ns at slow, 35,207 cells
     - trial of the stock flow on commit 8d7ba4f, to placement and global
       route
   * - 1
     - FFE on a table of tap products kept as 62q + r over two word cycles.
       Ratio search as a pipeline of short stages, a candidate every seven
       load cycles, cross products two radix-4 digits a cycle.
     - Sequencer alone -352 ps (8,841 cells). Whole logic, flat synthesis,
       at global route: -1.862 ns at slow, -0.557 ns at fast, from the
       stored level sums into the candidate's terms, with 28,894 cells.
     - standalone synthesis of commit d9df8a1; stock flow with the project's
       configuration on commit 0d8ca8a, stopped in detailed routing
   * - 2
     - Swing product by shift and add, the divider on one subtractor,
       registered swing answer, phase choice over two states, registered
       bisection midpoints, one clear of the step counter.
     - Sequencer alone -90.7 ps (8,828 cells)
     - standalone synthesis of commit c921474
   * - 3
     - Search datapath in a module of its own (tx_trim_search) and
       hierarchical synthesis, so that ABC maps the control apart from the
       search's adds. Host bus, s and the retimer latch enables from flops,
       a reset synchroniser, a whole cycle for the static analog controls.
     - Control alone +30 ps, search alone -113 ps (a sum of two counts
       taken straight from the control's registers). Whole logic:
       -0.044 ns at slow and +0.118 ns at fast, from the
       reset synchroniser into the bank_ck180 flops, with 27,128 cells
     - standalone synthesis of commit 6780656; flow bench on commit
       d4c8133 in its sign-off run
   * - 4
     - FFE on sixteen load-clock lanes that take the two halves of a word in
       turn, with the half word in flops and the products compressed before
       the adds. Ratio search on one shared 21-bit adder, one add a load
       cycle. Launch banks released by synchronisers on their own clocks,
       enable and source into word-clock flops, fs from a flop. Detailed
       routing up to eight passes.
     - -0.088 ns at slow (+0.153 ns at fast), from the search's negate flop
       into its 21-bit accumulator, with 15,716 cells. All 137 failing
       endpoints lie in the sequencer and its search. The same logic with
       the old search (20,503 cells) missed by 55 ps after global route,
       also inside the search.
     - flow bench on the logic of commit 6f76901 (a scratch run, 3 threads,
       idle machine), endpoints read from its final database; stock flow on
       commit bb32e66 to global route, stopped in detailed routing
