Power switches and the always-on tap
====================================

An island's met1 rails are virtual rails, and a switch cell in the same row
connects them to the true supplies, which run as vertical met2 strips through
the switch and tap cells. Each switch is a row of fingers at a 0.43 um pitch,
drawn by layout/switch.tcl: the footer NST in the p-well and, in the LLCR
switch, the header PST in the n-well above it. Even columns are sources and
reach the true supply through a met1 bus and via1 onto the met2 strips; odd
columns are drains and run on li1 straight into the virtual rail. Each
device's gates join in a poly bar next to the n-well edge, and the control
pins sit on li1 in the template's npc band.

.. list-table::
   :header-rows: 1
   :widths: 20 12 34 34

   * - Cell
     - Sites
     - Devices
     - Rails and pins
   * - icdr_foot_sw_4
     - 16
     - NST nfet_01v8, 14 x 0.65 um
     - bottom rail VVSS, top rail VDD; VG
   * - icdr_cr_sw_4
     - 17
     - NST as above, PT nfet_01v8 0.5 um from VG to VVSS
     - bottom rail VVSS, top rail VDD; VG, DROWSY
   * - icdr_llcr_sw_4
     - 40
     - NST and PT as above, PST pfet_01v8_hvt, 38 x 0.94 um
     - bottom rail VVSS, top rail VVDD; VG, SLEEPB, DROWSY
   * - icdr_tap_aon
     - 2
     - n-tap to VDD, p-tap to VSS
     - rails VPWR and VGND pass through

Every switch carries VDD and VSS as met2 strips 0.32 um wide on the 0.46 um
met2 tracks, so the same switch in the row above or below continues them. In
the CR and footer switches the top rail is true VDD and joins the VDD strips
through via1. The switches leave their wells to the tap (VPB and VNB are
pins), as the logic cells do. PST is 3.9 times NST's width, because an hvt
pfet of twice the width gave 1.5 to 1.8 times the footer's drop in the
schematic runs of the plan.

The tap is two sites, so that both strips fit on their own tracks. Its met1
rails and the li1 beneath them touch nothing else, and its n-tap and p-tap
reach the strips through li1, mcon, met1 pads and via1. It uses the kit's
implant boundaries for a tap cell (p implant over the p-tap, n implant over
the n-tap, each band reaching both side edges) and the kit's hvtp band.

Every cell with hvt devices or none (the switches and the tap) carries hvtp
from y 1.25 to its top edge across its full width, as every kit cell does.
The logic cells, whose pfets are standard-Vt, carry a 0.38 um hvtp band along
their top edge instead and keep their pfets 0.18 um below it (design review
row P2).

Sign-off runs the switch cells' wiring resistance (`parasitics = "rc"`),
because it adds to the on-resistance that the bench measures.

On-resistance limits
--------------------

The suffix 4 is the switch strength: four drive-1 gates that switch together
into 10 fF each, with at most 10% of VDD of bump on each virtual rail and at
most 10% more stage delay than on ideal rails. We take the gate as
icdr_nand2_1, whose group of four is the rated load of every island, and read
its Liberty at an input slew of 50 ps.

Model each switching gate as a resistance R from its output to the virtual
rail, with R taken from the slope S of its delay against load near 10 fF
(S = ln 2 times R). Four gates share the switch's on-resistance Ron, so each
sees R + 4 Ron, and two bounds follow:

- Bump. At the start of the edge each gate draws VDD / (R + 4 Ron), and the
  rail moves by 4 Ron VDD / (R + 4 Ron). Holding that to 0.1 VDD gives
  Ron <= R / 36.
- Delay. The 50% delay grows by ln 2 times 4 Ron C, so with C = 10 fF and the
  gate's delay t at 10 fF the penalty stays within 10% while
  Ron <= 0.1 t / (4 ln 2 C).

Both bounds ignore the rail capacitance, which supplies the first charge, and
the input slew, which lowers the peak current, so they are on the safe side.
Falling outputs load NST and rising outputs load PST. The figures come from
the committed lib/icdrowse__tt_025C_1v80.lib and lib/icdrowse__ss_100C_1v60.lib
of 2026-12-19, interpolated at 50 ps and at 8, 10 and 12 fF, arcs A and B:

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 15 15

   * - Corner
     - Edge
     - t at 10 fF (ps)
     - S (kOhm)
     - R (kOhm)
     - Bump bound (Ohm)
     - Delay bound (Ohm)
   * - tt
     - fall
     - 85.7 to 86.5
     - 5.79 to 5.80
     - 8.36
     - 232
     - 309
   * - tt
     - rise
     - 115.7 to 121.8
     - 7.98 to 8.03
     - 11.5
     - 320
     - 417
   * - ss
     - fall
     - 138.7 to 142.7
     - 9.91 to 9.93
     - 14.3
     - 397
     - 500
   * - ss
     - rise
     - 149.7 to 157.7
     - 10.68 to 10.71
     - 15.4
     - 428
     - 540

The bump bound is the tighter one everywhere, and tt is the tighter corner, so
the specification rows hold NST's on-resistance (ron_vss_ohm) to at most
230 Ohm and PST's (ron_vdd_ohm) to at most 320 Ohm at both corners. The rail
bump and delay penalty themselves are judged on the extracted islands by the
mode walk.

The other switch rows come from the specification directly. In sleep an
island may draw at most a tenth of its active leakage, and the smallest load
a _4 switch is rated for is four drive-1 gates, so the switch's sleep current
at full VDS (ioff_pa) must stay within a tenth of the active leakage of four
icdr_nand2_1 (off_ratio <= 0.1). In the LLCR switch PST and NST are in
series, so the smaller of their two off currents bounds what an island can
draw. V_cr must lie between 0.15 and 0.45 V, and in the LLCR switch VVDD may
sit at most 10 mV under VDD in drowsy.

The switch bench
----------------

benches/switch_llcr.sp, benches/switch_cr.sp and benches/switch_foot.sp run
on the extracted switch at each corner, one operating point at gmin 1e-18
with one instance of the switch for each condition:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Condition
   * - ron_vss_ohm
     - active (VG high, SLEEPB and DROWSY low), 100 uA into VVSS
   * - ron_vdd_ohm
     - active, 100 uA out of VVDD (LLCR)
   * - ioff_vss_pa, ioff_vdd_pa
     - sleep (VG low, SLEEPB high), VVSS held at VDD and VVDD at 0
   * - ioff_pa
     - ioff_vss_pa, or for LLCR the smaller of the two
   * - load_leak_pa, off_ratio
     - four icdr_nand2_1 on true rails, one in each input state, and ioff_pa
       over their leakage
   * - vcr_v, vvdd_drop_mv
     - drowsy (DROWSY high, VG on PT and NST's gate alone) with a leakage
       load on the virtual rails that stands in for an island: a 16-stage
       icdr_nand2_1 chain, a group of four and two icdr_inv_1

The decks use ``optran`` with a step of 0, so an operating point that does
not converge fails the run instead of falling back on a fixed-length
transient, whose end ngspice-45 would print as a solution.

Results
-------

These are the figures of the extracted switches in the signoff 1.6c run of
``make`` on 2026-12-19, with wiring resistance extracted. Every switch row is
met at both corners.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - LLCR tt
     - LLCR ss
     - CR tt
     - CR ss
     - footer tt
     - footer ss
   * - ron_vss_ohm (max 230)
     - 144.2
     - 209.4
     - 143.4
     - 208.6
     - 143.4
     - 208.6
   * - ron_vdd_ohm (max 320)
     - 154.5
     - 197.2
     -
     -
     -
     -
   * - ioff_vss_pa
     - 1.650
     - 47.67
     - 1.651
     - 47.67
     - 1.590
     - 45.85
   * - ioff_vdd_pa
     - 56.68
     - 38.82
     -
     -
     -
     -
   * - load_leak_pa
     - 256.7
     - 1993
     - 256.7
     - 1993
     - 256.7
     - 1993
   * - off_ratio (max 0.1)
     - 0.0064
     - 0.0195
     - 0.0064
     - 0.0239
     - 0.0062
     - 0.0230
   * - vcr_v (0.15 to 0.45)
     - 0.3271
     - 0.3424
     - 0.3271
     - 0.3424
     -
     -
   * - vvdd_drop_mv (max 10)
     - 0.0003
     - 0.0031
     -
     -
     -
     -

The same decks on the schematics give 100.8 Ohm for NST and 117.8 Ohm for
PST at tt, so the extracted wiring adds about 43 Ohm to NST and 37 Ohm to
PST. Most of it is the diffusion contacts, which Magic's extraction takes as
185 Ohm each on n diffusion and 585 Ohm each on p diffusion, and the
diffusion between gate and contact. At ss NST keeps 9% of margin to its
230 Ohm row. PST's off current at tt
(56.7 pA) is larger than NST's (1.65 pA), and the series bound takes NST's.

The control pins' capacitance is in the Liberty (doc/characterisation.rst):
VG 13.8 fF on the LLCR switch at tt, SLEEPB 40.4 fF, DROWSY 0.78 fF.

Second simulations
------------------

signoff judges these figures only as the bench prints them, so each kind is
compared once with another simulation on the extracted LLCR switch at tt or
with a hand calculation.
tests/switchcheck.test holds each on-resistance against the slope of a DC
sweep around zero current (144.2 against 143.4 Ohm for NST, 154.5 against
153.5 Ohm for PST, within 2%) and V_cr from the operating point against a
transient from active into drowsy, run with Gear integration until VVSS
settles (0.3271015 V both). The same file holds the off currents against
NST, PT and PST as bare kit devices under the sleep bias, each finger with its
extracted diffusion (1.6467 against 1.6470 pA into VVSS, 56.675 pA both out of
VVDD, within 0.5%), and load_leak_pa against the sum of icdr_nand2_1's four
leakage_power states in the Liberty over 1.8 V (256.81 against 256.74 pA,
within 1%). Twice or half a figure, the other device's figure and VVSS 4 us
into drowsy each fail those tolerances. The transient takes about 10 s.
tests/crosscheck.test charges VG from a constant current and holds
C = I t / VDD within 3% of the Liberty's VG capacitance.
tests/switch.test runs the decks on made-up stand-ins whose figures follow in
closed form, including both orders of the LLCR's smaller off current and three
runs that must fail.
