Capacitor array
===============

The integrator's load ``cap_array`` is a 4 x 4 array of sky130_fd_pr__cap_mim_m3_1 units of
23.1 x 23.1 um on one met3 bottom plate, with the top plates strapped on met4. The cell measures
97 x 97 um and passes DRC, LVS (16 devices, 2 ports) and the LEF check. We drew no dummy ring.
A ring evens the outer units for a capacitor ratio, but tau depends on the array's absolute
value, and around 16 units it would nearly double the area.

====  =====  ==========================
port  layer  connects
====  =====  ==========================
TOP   met4   top plates of all 16 units
BOT   met3   common bottom plate
====  =====  ==========================

Values
------

The drawn value is the nominal Ca of 2.00 fF/um2 times the plate area, 17.08 pF, or 17.30 pF
with the model's nominal dw of 0.15 um added to each side. The corners below were run with
``signoff sim signoff/integrator.toml mim --schematic`` on the integrator's schematic, and the
same figures came from the bench on cap_array alone, drawn and extracted.

=======  ========  ===========  =======  =============
corner   passives  Ca (fF/um2)  dw (um)  total_pf (pF)
=======  ========  ===========  =======  =============
tt       typical   2.00         0.150    17.298
ss_cold  cap high  2.23         0.245    19.445
ff_hot   cap low   1.78         0.055    15.270
=======  ========  ===========  =======  =============

At cap high the array is 0.55 pF (2.8%) under the 20 pF of ``mim_total``. The 73 fF of met4
over met3 that Magic extracts between the plates is wiring and is not counted.

Bench
-----

The ``mim`` bench walks the netlist's hierarchy from its top cell, so it finds the units inside
cap_array on a schematic and as flat devices after extraction. Units with both plates on one net
(shorted dummies) are dropped. The rest are placed side by side between two sources under the
corner's models, driven with 1 V AC at 1 kHz, and the current divided by 2 pi f gives
``total_pf``. A netlist with no MIM device, an unreadable device line, a failed run or a missing
result line makes the bench exit non-zero with nothing printed.
