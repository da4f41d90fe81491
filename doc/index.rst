=====
ISLET
=====

ISLET is a wire-delay and coupling QA tool for the ASAP7 kit. It characterises
standard cells with its own ngspice runs on the kit's extracted netlists and
BSIM-CMG device models, and it writes Liberty (NLDM) files that OpenSTA and
Yosys read. Its later stages measure how far the lumped-load picture of a cell
is from ngspice once the cell drives a resistive, coupled net.

This user guide describes the tool as it is built today. The stages that are
not built yet stand on the pending list of the sign-off, which the chapter on
results explains.

Contents
========

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Chapter
     - Content
   * - `Getting started <getting_started.rst>`__
     - what the machine must provide, the two make commands and the
       configuration
   * - `Kit import <kit_import.rst>`__
     - ``islet kit``, the run-time copies of the kit and the conventions read
       for each corner
   * - `Characterisation <characterisation.rst>`__
     - ``islet char``, the simulation engine, the grid, the measurements and
       the Liberty files written
   * - `Wire data and nets <wire.rst>`__
     - the layer model, ``islet nets``, the SPEF files and their OpenSTA
       check
   * - `The ring bench <ring.rst>`__
     - ``islet ring``, the ring circuit, its seven cases and how the stage
       delay is measured
   * - `Table QA <qa.rst>`__
     - ``islet qa``, the direct reference, the shipped table with Elmore,
       OpenSTA on grounded nets, the findings and the histograms
   * - `Reading the results <results.rst>`__
     - the reports, the Yosys adder check and the sign-off report
   * - `Design review <design_review.rst>`__
     - each finding on the plan, its fix and the test or run that covers it
