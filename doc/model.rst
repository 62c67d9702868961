Real-number model
=================

``model/hatchpump_model.sv`` is a real-number SystemVerilog model of the converter for Icarus
(``iverilog -g2012``). It steps the loop in fixed time steps of ``step_ns`` (1 ns by default)
and delivers four charge packets into the output each VCO period. Its parameters have design
values as defaults, and each can be overridden on the ``vvp`` command line as ``+NAME=VALUE``
(for example ``+c_fly=1.95e-10``), so a fit sets them without writing any file.

Ports
-----

The logic ports connect to ``hatchpump_ctrl`` as the level-shifted nets do on the chip.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Function
   * - ``trim[4:0]``
     - input
     - logic
     - offset trim code; code 16 plus the offset over one trim step cancels the offset
   * - ``hold``
     - input
     - logic
     - every switch off while high; the sense comparator runs only while high
   * - ``cal``
     - input
     - logic
     - amplifier inputs shorted, VCTRL cut from C_c onto ``c_cal``, ring stopped, soft-start node high
   * - ``boost``
     - input
     - logic
     - amplifier bias times ``boost_ratio`` and the slew boost armed
   * - ``soft_start``
     - input
     - logic
     - soft-start node and VCTRL pulled low
   * - ``pre``
     - input
     - logic
     - VCTRL precharged to the sense trip point ``v_trip`` (in calibration)
   * - ``vin``
     - input
     - real
     - input supply in volts
   * - ``iload``
     - input
     - real
     - load current in amperes
   * - ``sense``
     - output
     - logic
     - high while ``hold`` is high and VCTRL is above ``v_trip``
   * - ``vout``
     - output
     - real
     - output voltage in volts
   * - ``vctrl``
     - output
     - real
     - amplifier output in volts

The switching frequency (``fsw``), the soft-start node (``soft_node``), the voltage on C_c
(``v_cc``) and the amplifier's output current (``amp_out``) can be read hierarchically. The
task ``settle(load, vin)`` starts the loop at its steady state for a load.
