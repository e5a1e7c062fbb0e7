Pullup strength of the gpiov2 netlists
======================================

The strong push-pull driver of gpiov2 is built from two-finger units of
w=5 l=0.6 g5v0d10v5 transistors, 28 units on each side of PAD, and metal
options on the gate nets decide which units follow PU_H_N[3:2] or
PD_H[4:2] and which are tied off. In the fast strong mode (DM=110, SLOW=0)
the strong-slow pair through its poly resistors to PAD is on as well. The
kit's schematic and our capacitance-only extraction of the kit layout hold
the same driver, finger for finger, but at DC the schematic's pullup is 21%
stronger and its pulldown 5% weaker. The whole difference comes from the
length-of-diffusion (LOD) stress parameters ``sa``, ``sb`` and ``sd``. The
schematic gives every transistor ``sa=0.265 sb=0.265 sd=0.28``, and Magic's
extraction gives none.

The DC probe
------------

Each point below is one operating point at ``ss_ss_100C_1v60_1v65`` (process
ss, 100 C, VCCD and VCCHIB at 1.60 V, VDDIO, VDDIO_Q, VDDA and VSWITCH at
1.65 V), with the ties of ``pads/gpiov2.tcl``, INP_DIS low, DM=110 and SLOW
low. IN and the open ports sit on nodes of their own. The pullup is taken
with OUT high, OE_N low and PAD held at 0 V, the pulldown with OUT low and
PAD at 1.65 V, and the clamp with OE_N high and PAD at -0.8 V. The pad
description changed its ENABLE_VSWITCH_H tie from low to VSWITCH while this
work ran. We repeated the probe and the two pullup transplants with the new
tie, and every figure agreed with the old one to five digits.

.. list-table::
   :header-rows: 1

   * - Point
     - Schematic
     - Extraction
     - Extraction to schematic
   * - pullup, current out of PAD
     - 6.037 mA
     - 4.985 mA
     - -17.4%
   * - pulldown, current into PAD
     - 13.330 mA
     - 14.087 mA
     - +5.7%
   * - clamp, current out of PAD
     - 9.84 mA
     - 144.5 mA
     -

The clamp difference is a separate matter. It comes from the drain
junctions, which have area in the extraction and none in the schematic. The
LOD transplants below move it only a little (10.26 mA for the schematic
without LOD and 144.2 mA for the extraction with it).

The output devices
------------------

We followed the schematic from ``sky130_fd_io__top_gpiov2`` through
``gpiov2_opath``, ``gpiov2_odrvr`` and ``gpiov2_odrvr_sub`` down to
``gpio_pudrvr_strong`` and ``gpiov2_pddrvr_strong``, and resolved each gate
of the extraction through its metal link resistors to the net that drives
it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Schematic
     - Extraction
   * - strong pullup fingers, w and l
     - 28 units of ``gpio_pudrvr_unit_2_5``, m=2, w=5 l=0.6
     - 56 instances, w=5 l=0.6, nf=1
   * - pullup fingers on PU_H_N[3], PU_H_N[2], TIE_HI_ESD
     - 26, 20, 10
     - 26, 20, 10
   * - strong pulldown fingers, w and l
     - 28 units of ``com_pddrvr_unit_2_5``, m=2, w=5 l=0.6
     - 56 instances, w=5 l=0.6, nf=1
   * - pulldown fingers on PD_H[3], PD_H[2], PD_H[4], TIE_LO_ESD
     - 38, 8, 2, 8
     - 38, 8, 2, 8
   * - strong-slow pullup and pulldown
     - m=8 w=7 l=0.5, and m=4 w=5 l=0.6
     - 8 at w=7 l=0.5, and 4 at w=5 l=0.6
   * - strong-slow series poly, all W=2
     - L=5, 3 and 2, with the L=3 piece shorted by a metal link, then
       L=10.07
     - the same
   * - body of the pullup fingers
     - VDDIO
     - VDDIO
   * - ``sa``, ``sb``, ``sd``
     - 0.265, 0.265, 0.28 um
     - not given
   * - ``ad``, ``as``, ``pd``, ``ps``
     - not given
     - given (``ad=3.875 as=3.775 pd=6.55 ps=11.51`` on a strong pullup
       finger)
   * - metal option links on the gate nets
     - m2, W=0.26 L=0.01
     - m2, w=0.65 l=0.01

Gate drive and series resistance
--------------------------------

The gate drive is the same in both netlists. At the pullup point PU_H_N[3]
and PU_H_N[2] sit 5 uV and 6 uV above ground in the schematic and 3 uV and
4 uV in the extraction, and PU_H_N[1] is at ground in both. At the pulldown
point PD_H[4:2] are within 0.2 mV of VDDIO in both. No resistor lies between
a driver finger and PAD or VDDIO in either netlist. The only metal links that
touch PAD lead to PAD_A_NOESD_H, which carries no current, and the link
resistors on the gate nets are a few milliohms with no DC current through
them. The strong-slow pair carries 1.37 mA of the schematic's pullup current
and 1.14 mA of the extraction's, close to the 21% ratio of the strong
fingers.

The cause
---------

The sky130 g5v0d10v5 models are BSIM4 with stress parameters (``ku0`` and
``kvth0``). When an instance gives ``sa`` and ``sb``, mobility and threshold
are shifted from their values at the reference distances (``saref`` and
``sbref``, 2.81 um for the pfet bin used here and 1.81 um for the nfet
bin). When ``sa`` and
``sb`` are not given, BSIM4 skips the stress model, which gives the device
its reference-distance behaviour. The pfet's ``ku0`` is positive and the
nfet's negative, so a short distance to the active edge strengthens the
pullup and weakens the pulldown. One w=5 l=0.6 finger at full drive and 1.65
V across it shows the size of the effect.

.. list-table::
   :header-rows: 1

   * - Finger
     - No ``sa``, ``sb``
     - ``sa=sb=0.265``
     - Drawn, ``sa=0.755 sb=2.905``
   * - pfet, Vgs=Vds=-1.65 V
     - 83.63 uA
     - 101.46 uA (+21.3%)
     - 87.29 uA (+4.4%)
   * - nfet, Vgs=Vds=1.65 V
     - 271.96 uA
     - 257.26 uA (-5.4%)
     - 270.17 uA (-0.7%)

We then moved the parameters between the netlists and repeated the probe.
Each transplant reproduces the other netlist's figure to within 0.01%.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Pullup
     - Pulldown
   * - schematic
     - 6.037 mA
     - 13.330 mA
   * - schematic, ``sa sb sd`` removed from the pullup units and the
       strong-slow pullup
     - 4.985 mA
     - 13.330 mA
   * - schematic, ``sa sb sd`` removed from the pulldown units and the
       strong-slow pulldown
     - 6.037 mA
     - 14.088 mA
   * - extraction
     - 4.985 mA
     - 14.087 mA
   * - extraction, ``sa=0.265 sb=0.265 sd=0.28`` on the 64 pfets at PAD
       and the strong-slow node
     - 6.037 mA
     - 14.087 mA
   * - extraction, the same on the 60 nfets there
     - 4.985 mA
     - 13.329 mA

Removing the parameters from every schematic transistor, or adding them to
every extracted one, gives the same figures, so the predrivers play no part
at DC.

The drawn layout
----------------

The schematic's 0.265 um is the distance of a single finger with minimum
contacted active on both sides, and the driver is not drawn that way. Each
unit is a source, gate, drain, gate, source strip of active. We flattened
``sky130_fd_io__gpio_odrvr_subv2`` in Magic and measured, along the centre
line of each gate, the distance to the two ends of its active strip. Of the
56 strong pullup fingers 48 have 0.755 um on one side and 2.905 um on the
other, and so do 48 of the 56 strong pulldown fingers. The rest are within
0.11 um and 0.43 um of that. The strong-slow pullup fingers have 0.265 and
2.605 um (outer) or 1.045 and 1.825 um (inner), and the strong-slow pulldown
fingers are single fingers with 0.265 um on both sides.

With these distances on the output fingers of the extraction the probe
gives the figures below. Along a sweep of PAD the gap to the plain extraction
narrows slowly, from 4.9% at PAD=0 V to 3.3% at 1.24 V for the pullup and
from 1.0% at 1.65 V to 0.6% at 0.41 V for the pulldown.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Pullup
     - Pulldown
   * - extraction with drawn ``sa`` and ``sb``
     - 5.229 mA
     - 13.949 mA
   * - extraction, against the drawn case
     - -4.7%
     - +1.0%
   * - schematic, against the drawn case
     - +15.5%
     - -4.4%

What it means for the I-V tables
--------------------------------

The extraction is the right netlist for the I-V tables, and nothing in our
preparation has to change to explain the 17%. The schematic's pullup
overstates the layout by about 15% and its pulldown understates it by about
4%, because its LOD parameters describe a minimum single finger. Its DC
drive should therefore not be used as a second opinion on the I-V tables.
The extraction itself carries no LOD, so at this corner its pullup reads
about 5% weak and its pulldown 1% strong against the drawn geometry. Whether
to close that gap with a preparation rule that writes the drawn ``sa`` and
``sb`` onto the output fingers is a decision still to be made. Such a rule
needs a geometry measurement that Magic's ``ext2spice`` does not provide,
and the figures above come from one corner and a centre-line measurement.

How the figures were obtained
-----------------------------

These were one-off probe decks, run outside the flow in scratch folders and not kept
in the repository; the table names them as they were run. All runs used
ngspice 45 with ``.lib
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss``, ``.temp 100``,
``.option rshunt=1e12`` and one operating point per figure, in run folders
under ``/tmp/pullup-task/``. Each folder's ``.spiceinit`` holds the pool's
lines (``set ngbehavior=hsa``, ``set ng_nomodcheck``, ``set
num_threads=1``). Without ``ng_nomodcheck`` the schematic stops at this
corner on a negative ``pdits`` in one nfet_05v0_nvt bin.

.. list-table::
   :header-rows: 1

   * - Figures
     - Deck
     - Netlist
   * - the DC probe
     - ``run_base_sch/deck.sp``, ``run_base_ext/deck.sp``
     - ``schematic.spice`` from ``kopje::netlist::prepare``, and
       ``ext.spice``, which is Magic's flat extraction
       (``/tmp/probe/gpiov2_flat.spice``) with the subcircuit renamed, the
       two esd_nfet_g5v0d10v5 changed to nfet_g5v0d10v5 and the capacitors
       dropped
   * - the probe with ENABLE_VSWITCH_H tied to VSWITCH
     - ``run_vsw_sch``, ``run_vsw_ext``, ``run_vsw_ext_lod_pu``,
       ``run_vsw_sch_nolod_pu``
     - the two netlists and their pullup transplants
   * - gate and node voltages
     - ``run_nodes_sch/deck.sp``, ``run_nodes_ext/deck.sp``
     - the same two
   * - transplants
     - ``run_sch_nolod_pu``, ``run_sch_nolod_pd``, ``run_sch_nolod_all``,
       ``run_ext_lod_pu``, ``run_ext_lod_pd``, ``run_ext_lod_all``
     - copies of the two with ``sa sb sd`` removed or added
   * - drawn distances
     - ``run_ext_lod_layout``, and ``run_sweep_sch``, ``run_sweep_ext``,
       ``run_sweep_layout`` for the PAD sweep
     - ``ext.spice`` with the measured distances on the output fingers
   * - clamp with the transplants
     - ``run_clamp_sch_nolod_all``, ``run_clamp_ext_lod_all``
     - the transplant netlists
   * - single finger
     - ``run_finger/deck.sp``
     - model instances only
