Bohlin datasheet
================

Bohlin is a current-mode second-order low-pass filter for SKY130. You place it in the
inductor-current sense path of a buck converter, ahead of the current-limit comparator. It takes
the two sense-FET currents on ``inp`` and ``inn``, filters their difference with a Butterworth
response near 2 MHz and delivers the result as a current on ``iout``, which returns through your
load to ``vret``. The filter is two current differencing transconductance amplifiers and two
grounded MIM capacitors. Its corner frequency follows the quads' transconductance over the
capacitors, and the capacitor ratio sets its shape. The figure that matters most to a current limit is the untrimmed
input-referred offset, because the comparator sees it directly.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - notes
   * - ``inp``, ``inn``
     - current in
     - 20 uA common mode, 20 uA differential at full scale
     - low impedance (1.3 to 1.9 kOhm), near 1.9 V
   * - ``iout``
     - current out
     - +-20 uA at full scale
     - into your load, returned to ``vret``
   * - ``vret``
     - voltage out
     - ``vrefin`` at zero output
     - load return, sources and sinks the output current through 1.2 to 1.7 kOhm
   * - ``vrefin``
     - voltage in
     - 1.1 V
     - reference for ``vret`` and the quads
   * - ``ibias``
     - current in
     - 10 uA sunk
     - the one bias current, constant over temperature
   * - ``vdd``, ``vss``
     - supply
     - 3.0 to 3.6 V
     -

The output is the current in ``iout``. If your comparator reads it as a voltage, take that
voltage between ``iout`` and ``vret``, never between ``iout`` and ``vrefin``, because ``vret``
moves with the output current (row ``vret_shift``).

Operating conditions
--------------------

Every figure in this datasheet is given at the three corners below. The testbenches feed the
filter as you are expected to: each input through a sense-FET model of 1 MOhm in parallel with
1 pF from a 5 V sense supply, ``vrefin`` from 1.1 V through 10 kOhm, ``ibias`` from a 10 uA
source with 10 MOhm to ``vdd``, and ``iout`` into the standard load (a ``res_high_po`` resistor, W = 1.41 um and
L = 20.5 um, in parallel with a 31.5 um square ``cap_mim_m3_1``) returned to ``vret``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - resistors and capacitors
   * - tt
     - typical
     - 3.3
     - 27
     - typical
   * - ss_cold
     - slow
     - 3.0
     - -40
     - high
   * - ff_hot
     - fast
     - 3.6
     - 125
     - low

Specification
-------------

.. include:: datasheet_table.rst

Typical curves
--------------

The curves below come from the datasheet testbenches in ``bench/datasheet/``, run by
``make datasheet``. Unless a caption says otherwise, the quad and mirrors of both CDTAs run on
the extracted netlists of the drawn cells and every other block runs from its schematic.

Frequency response
~~~~~~~~~~~~~~~~~~

.. include:: datasheet_response.rst

Full-scale step
~~~~~~~~~~~~~~~

The supply ramps from 0 V over the first 10 us with 20 uA on both inputs, and the differential
input steps from 0 to 20 uA at 30 us. The overshoot and settling are taken against the output
averaged from 38 to 40 us.

.. include:: datasheet_transient.rst

Distortion
~~~~~~~~~~

Each amplitude is a separate transient at tt with a 100 kHz sine on the two inputs in
antiphase, starting at 20 us. THD counts harmonics 2 to 9 in an FFT over the last four whole
periods, from 30 to 70 us. The row ``thd`` holds the 20 uA point.

.. include:: datasheet_distortion.rst

Offset
~~~~~~

The offset is the output at zero differential input with 20 uA on both inputs, divided by the
sample's own gain and so referred to the input. It is untrimmed. The locked 40 seeds are the row
``offset_sigma``, and 200 seeds give the spread itself.

.. include:: datasheet_offset.rst

Using the current-limit path
----------------------------

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The table gives the output current for each volt of ripple on ``vdd``, with both inputs held at
20 uA. The figures include what the testbench's bias source couples in through its 10 MOhm to
``vdd``. Multiply them by the ripple on your supply and compare the result with your
current-limit threshold.

.. include:: datasheet_supply.rst

The ss_cold figure at 1 kHz is about 13 times that of tt. It has not been traced to a device
yet. At the same corner CDTA1's xp source cascode is out of saturation (see
``signoff/pending``, ``xp1_headroom``).

Output range
~~~~~~~~~~~~

With the standard load, V(iout) - V(vret) is the full-scale current times the load resistance.
The compliance testbench forces V(iout) - V(vret) with a voltage source across the load instead,
ramps it from -1.0 to 1.8 V over 140 us at +20 uA and -20 uA of differential input, and reads
where the output current leaves 1% of its value at 0 V. Your load must keep V(iout) - V(vret)
within the span of the last column at every corner. Note that ``vret`` itself moves with the
output current (row ``vret_shift``), so the voltage at ``iout`` against ``vss`` moves by that
shift as well.

.. include:: datasheet_range.rst

Offset and mismatch
~~~~~~~~~~~~~~~~~~~

Note that the kit's 5 V mismatch model varies the threshold only. The offset figures therefore
leave out current-factor mismatch, which grows in importance at high overdrive, and the pfet
flip bottoms of each CDTA's mirrors run at about 0.75 V of overdrive. Treat the simulated offset
as optimistic and keep margin for it in your current-limit threshold.

Drawn core
----------

.. figure:: quad_layout.png

   The quad of one CDTA, drawn by ``layout/quad.tcl``, from ``make pictures`` of commit 2f3b9a5.

.. figure:: mirrors_layout.png

   The mirrors of one CDTA, drawn by ``layout/mirrors.tcl``, from ``make pictures`` of commit
   2f3b9a5.

Model records
-------------

THD against amplitude and frequency and the long spectrum come from the Verilog-A model
(``model/cdta.va``), because on transistors they would take hours. The ``model_records``
testbench fits the model at tt from the block benches, exactly as the ``model`` row does, and
runs the filter on two model CDTAs with the bias cell and followers on transistors. At 100 kHz
and 20 uA the model reads 0.7 dB better than the transistors (row ``thd``), and its f3db is
within 1.2% of theirs at every corner (row ``model_f3db``), both from the sign-off run of the
table above. Note that THD rises with frequency
above 100 kHz, because the loop gain that cancels the quads' third harmonic falls, and it
approaches the -40 dB of the ``thd`` row near full scale at 300 kHz and above. The amplitudes
stop at the 20 uA full scale, the swing over which the model's cubic terms were fitted.

.. include:: datasheet_model.rst
