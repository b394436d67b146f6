ota_fd
======

``ota_fd`` is a fully differential folded-cascode OTA with continuous-time common-mode feedback for IHP SG13G2 at 1.2 V. An NMOS input pair on an NMOS tail mirror folds into PMOS current sources, with PMOS cascodes above the outputs and NMOS cascodes over NMOS current sinks below them. The outputs are sensed through two matched rhigh resistors, and an NMOS error amplifier compares their midpoint with ``vocm`` and drives part of the sinks. The block is not built yet. This page states the terms that its sizing and its benches must meet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``vdd``
     - supply
     - 1.2 V
   * - ``vss``
     - supply
     - ground and substrate
   * - ``vinp``, ``vinn``
     - input
     - differential input, with its common mode equal to ``vocm``
   * - ``voutp``, ``voutn``
     - output
     - differential output, 1 pF load on each
   * - ``vocm``
     - input
     - output common-mode reference, chosen by the sizer between 0.6 and 0.7 V
   * - ``ibias``
     - input
     - reference current sunk by the block, 10 µA

Input common mode
-----------------

In the block's ordinary connection, unity feedback through wires or equal resistors, the inputs sit at the output common mode. The input common mode is therefore ``vocm`` and nothing else. The tail mirror is sized to stay in saturation with the inputs at the lowest ``vocm`` at every corner, which leaves it a drain voltage of about 0.3 V at the slow corner. Every bench holds the inputs at ``vocm``, and no bench places a level shift between the output and the input common mode.
