Recorded runs
=============

Runs that are too long for CI, or that were made once to settle a question, are
recorded here with the command, the commit of the sources, the corner and the
result, failures included. Every figure comes from the schematic (nothing is
drawn) unless it says model.

Whole transistor loop
---------------------

``make loop-full CORNER=<corner>`` runs the blocks measurements of the loop
bench, then the whole transistor deck (about 1,570 devices with the logic
through d_cosim) from the preset codes until lock has been held for 64 input
cycles, and compares the model with it on the same phase step (the figure of
``loop.model_error_pct``, defined in the loop bench).

.. list-table::
   :header-rows: 1
   :widths: 8 12 14 12 12 12 30

   * - Corner
     - Commit, model build
     - Locked, time to lock
     - Static phase error
     - Settling
     - Minutes
     - Comparison with the model and notes
