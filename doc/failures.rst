Design failures
===============

Each entry is a failure met while building the cell, with its cause and the fix
that stands in the design now.

Clamp fired by a slow pad ramp with VDD2 off
--------------------------------------------
With VDD2 at 0 V and the pad ramped from 0 to 1.32 V in 1 us, Mclamp drew
3555 uA at tt (744 uA for a 10 us ramp, 4002 uA at ss_hot, 2785 uA at ff_hot;
pad_ramp bench, schematic, run by hand with the resistor removed). VDD2_E lags
the pad by a threshold while Mp2 is in weak inversion, so Mp1 (28 um) lifted GC
to about 0.5 V with Mn1 off. A 1 kohm rppd resistor from GC to VSS2 now holds
GC below 0.08 V, and the worst case is 7.2 uA at ff_hot.

Clamp timer criterion that no design can meet
---------------------------------------------
The timer was first judged against one gate voltage, the one at which Mclamp
carries 0.3 A at 2.4 V at ss_hot (1.76 V). At ff_cold the clamp is so strong
that the pad only reaches 1.71 V, and GC, which is supplied from the pad, cannot
rise above it. The stress bench now measures the gate voltage needed at its own
corner on a reference clamp and prints the margin, gc_margin_v.

Clamp gate voltage off by the impact-ionisation current
-------------------------------------------------------
The gate voltage for 0.3 A read from Mclamp's ids probe was 7 to 9 mV off at
2.4 V drain, because ids leaves out the impact-ionisation current. The
clamp_gate bench now reads the drain terminal current, and checks the ids probe,
which the ramp benches use, against it at 50 uA and 1.32 V.

Control outputs undriven after cell mapping
-------------------------------------------
Yosys reported SAMPLE_EN and VALID as undriven after mapping, because the
standard cells were black boxes without port directions. The synthesis script
now reads the Liberty file with ``read_liberty -lib`` first.

Six clock inverters for six flip-flops
--------------------------------------
Mapping the falling-edge flip-flops gave one clock inverter for each, because
dfflegalize adds an inverter per negative-edge flip-flop. ``opt_merge`` before
``abc`` leaves one.

Script argument read as a design file
-------------------------------------
Yosys took a word given after ``-c SCRIPT`` as an input file. The synthesis
script now writes to a fixed build/rtl folder from the repository root.

Pad pulled low through the bootstrap at the end of track
---------------------------------------------------------
The top switch Mtop stayed on while the gate discharged, so C_B and its bottom
plate were dragged down and the bottom-plate switch Min pulled the pad 120 mV
low while M_S was still on. Mtop is now weak (1 um) against Mpu (2 um) and the
gate discharge (10 um), and C_B's bottom plate is grounded two slow inverter
delays after the discharge starts.

HOLD and BOT below VSS2 after the switch opens
----------------------------------------------
M_S's turn-off charge (about 60 fC) took HOLD and BOT to -71 mV with
C_CM = 1 pF, and to -52 mV with 2 pF, against the -50 mV that keeps Mb off.
C_CM is now 3 pF and Mb 8 um, which gives -39 to -44 mV over the corners.

No operating point at ss_cold
-----------------------------
With the control logic's flip-flops in the netlist, ngspice found no operating
point at ss_cold, since their inner nodes carry almost no current at -40 C.
The sample bench first gave every node a 1 Tohm shunt (1 pA at 1 V), and the
convert bench starts from an empty part with VDD2 ramped up in 10 ns.

Slow mid-scale in the conversion bench
--------------------------------------
One gate driving the CDAC to VDD2/2 settled so slowly at ss_cold that it
looked like a 22 mV drift of BOT. The bench now makes mid-scale as a SAR does,
with half the CDAC on VDD2 and half on VSS2.

BOT dipped by the conversion bench's own switch
-----------------------------------------------
The CDAC's VSS2 side switched faster than the lift and took BOT to -108 mV.
The bench's VSS2 driver is now slower (0.5 um), so the lift leads.

Bootstrap devices above VDD2 at switching edges
-----------------------------------------------
Saving every node of the switch bench showed gate-source and gate-drain
voltages above VDD2 at the edges: up to 1.48 V on Mpd and 1.47 V on the delay
inverters at ff_cold, 1.31 V on Mpd at ss_cold (VDD2 1.08 V). The switch bench
now prints the largest of them over every device of the switch, against VDD2
(boot_stress_ratio), which read 1.105 to 1.213 over the corners. Three
attempts followed, each checked at all five corners with the switch bench:

1. C_B's floating bottom plate was pulled about 0.3 V below VSS2 at the start
   of track by the charge that the gate draws from C_B. A latch now keeps the
   bottom plate grounded until about 0.5 ns after PHI1 rises (1.6 ns at
   ss_hot). The long-channel delay inverters, which overshot the rails by 0.1
   to 0.23 V through their own gate-drain capacitance, became small devices
   into MIM loads, and a half-size dummy on Moff2's drain cancels the 50 mV
   kick below VSS2 when Moff2 turns off. Ratio 1.038 to 1.049.
2. The dummy got a fast inverter of its own, and the latch output a 37 fF load.
   Ratio 1.029 to 1.033.
3. The latch output load became 73 fF with a 2 um series pull-down, which holds
   the bottom plate's kick through Mcbn near 25 mV. Ratio 1.019 to 1.028.

The third circuit stood. What was left is the overshoot of PHI1 and PHI1B
themselves (PHI1 reaches 1.110 V at ss_cold), which every device gated by a
phase with its source on a rail sees in full.

With the switch drawn and extracted the ratio rose to 1.048 to 1.058. The
largest swings were then the gate against boost of Mchg and Mpu while the gate
discharges at the end of track (ss_cold), and the latch's delay devices Mi1n
and Mi1p at every track start. A fourth attempt, checked at all five corners
with the switch bench on the extracted switch, was aimed at what extraction
added:

4. Boost came down to VDD2 only after the gate had reached 0 V, which gave
   Mchg and Mpu 1.143 V at ss_cold, so Mchg is now 4 um. release_n was kicked
   54 mV above VDD2 through 3.2 fF to late_n and 4.1 fF to late, which gave
   Mi1n 1.13 V at every track start, so the latch nodes and both phases now run
   beside VSS2 shields or quiet tracks. Moff2 is driven from PHI1 through a
   local inverter, and 22 fF on PHI1B takes the place of its gate. C_B's units
   grew from 18.26 to 18.5 um to make up for the wider Mchg. Ratio 1.014 to
   1.022 with the switch extracted.

What is left is the phases' own overshoot, 10 to 20 mV above VDD2 and 9 to
14 mV below VSS2 at every corner, through the gate-drain capacitance of the
phase generator's output inverters, which every phase-gated device of the
switch with its source on a rail (Md1, Mr1, Mpd, Minv) sees in full. Meeting
1.0 would need phase edges that do not overshoot. The row carries its four
attempts as out of reach and stays open. The device_stress row, on every device
of the switch, the phase generator and the hold array in volts, stays at or
below 1.48 V against the sg13_lv limit of 1.65 V.

Steps of the fourth attempt that failed on the way, each on the switch bench
with the switch extracted: late_n beside PHI1B gave Mq1 1.143 V at ss_cold;
compensate beside PHI1B kicked PHI1B 25 mV below VSS2 and gave Md1 1.237 V at
tt; PHI1B, lighter once Moff2 left it, reached 1.116 V at ss_cold until Cphi
took Moff2's place; and a second discharge device in parallel on the cascode
node raised Ron at ss_cold from 23.35 to 24.44 ohm, because that node's
junctions charge from the boosted gate at every track start.

ngspice meas with a window past the end of the run
--------------------------------------------------
``meas max`` with a window that ends after the run returns 0 and reports no
failure, so a check that an old value was kept does not catch it. The switch
bench keeps every window inside its run.

No operating point at ss_cold after a change to the switch
----------------------------------------------------------
The sample bench's operating point at ss_cold held only by chance: after any
change to the switch, gmin stepping failed with NaN in the clamp and detector
nodes, even with the 1 Tohm shunt. The sample bench now starts from an empty
part with VDD2 ramped up in 10 ns, as the conversion bench does, and the
shunt is gone.

Power-up bench from ngspice's fallback state
--------------------------------------------
The powerup bench started its transient from a computed operating point, which
ngspice found at the cold corners only through its transient fallback, so the
state at the start of the ramp was whatever that fallback left. The bench now
starts from an empty part with the pad at 0.6 V through 200 ohm and VDD2 at
0 V, waits 10 us, and takes the peak from the start of the ramp. The pad's
first edge fires the clamp for a moment, and by 5 us VDD2_E sits at 0.598 to
0.600 V and GC below 0.2 mV at every corner (hand runs at 5 and 10 us gave the
same figures at ss_cold and ff_hot).

Device probes lost in extraction
--------------------------------
The ramp benches read Mclamp's current from its ids probe and the power-up
bench its threshold from the vth probe. An extracted netlist renumbers the
devices, so both probes stop working once the clamp is drawn, and the clamp's
VSS2 pin also carries the hold-down resistor's current, up to 80 uA on a pad
ramp. Mclamp's source is now a port of its own, CLAMP_SOURCE, returned to VSS2
through its own resistor in halo_cell, and the benches read the current in that
resistor. The vth probe and the clamp_probe row, which checked the ids probe
against the drain current, are gone with them.

Poly resistor not seen in the drawn clamp
-----------------------------------------
Magic writes the rppd hold-down resistor without the EXTBlock layer, and LVS
did not see the resistor as a device. layout/extblock.py adds EXTBlock around
the resistor body and its heads, grown by 0.18 um, in a copy of Magic's GDS,
and only that copy becomes clamp.gds, so a failed step leaves no layout.

Generator defaults against the DRC deck
---------------------------------------
The kit's Magic generators at their defaults failed the KLayout deck in several
ways. Multi-finger devices gave Metal2 islands over the gate contacts (M2.d)
and gate pads of neighbouring fingers 0.18 um apart (M1.b), so every device
uses ``conn_gates 1``. The 0.15 um wide, 0.3 um long delay devices of the
switch had their poly contact's Metal1 0.17 um from the diffusion contacts
(M1.b) and take ``gate_to_polycont 0.28``. Narrow source and drain strips stay
under the minimum Metal1 area (M1.d) until they are widened, and source-to-ring
straps taller than 0.8 um meet the wide-Metal1 spacing rule (M1.e).

Reset that never reached the flip-flops in Icarus
-------------------------------------------------
A testbench that declared RST_N low from the start gave the flip-flops no
falling edge, so the asynchronous reset never acted and SAMPLE_EN stayed
unknown until the first clock edge after release. The model's record bench
and the logic benches now drive RST_N low by an assignment at time zero. In
the reset test the clocks are set by their declarations instead, because a
clock assigned at time zero gave the clock-stopped copy a falling edge from X.

Model droop frozen on a steady source
-------------------------------------
The model brought its held value up to date only when the source changed, so
on a DC input the droop stopped at the last change and a reading later in hold
came out short. The model now also updates every nanosecond.

Model bench without the standard cells
--------------------------------------
Once the track-and-hold bench used the whole cell, its first run in the model
bench failed with the control logic's standard cells unknown, because the
signed-off netlist holds only the listed blocks. The model bench now includes
the kit's standard-cell netlist in every deck that it writes.

Unused ports of the hold array against LVS
------------------------------------------
The hold array's subcircuit carried PHI1B and VDD2 as ports, although no
device used them. Once the array was drawn, LVS refused both, since a port
needs a label on a drawn shape of the top cell and these nets had none. The
subcircuit is now holdarray HOLD BOT PHI1E VSS2, and the top level, the switch
bench and the hold_phase fault follow it.

BOT's capacitance to VSS2 in the drawn array
--------------------------------------------
The plan took Mb's drain junction as most of BOT's capacitance to VSS2. In the
first drawn array the wiring gave 13.3 fF of the total, about 7.3 fF of it from
the centre top plates to the surrounding VSS2 frame in TopMetal1, and BOT
followed a HOLD step by 0.99302 at ss with bcs capacitors (hold_follow bench,
signoff/holdarray.toml). The top-plate contact now covers 60% of each unit's
side, which opens the gap between the BOT and VSS2 plates from 2.2 to 7.2 um,
and the frame stays open under BOT's TopMetal2 feed. The wiring dropped to
10.0 fF and the fraction to 0.99422 at worst.

Phase generator delays lengthened by its wiring
-----------------------------------------------
The first drawn phase generator, one Metal3 track a net at a 0.7 um pitch,
gave early and overlap gaps four times those of the schematic (1.28 and
1.33 ns at tt, 2.12 and 2.19 ns at ss_hot, phase_gaps bench). Each
long-channel delay node carried 6 to 14 fF of risers and track against about
3 fF of gate load. Nets of different groups now share a track height, the
tracks sit 1 um apart and the delay nets take the lowest ones, so the stage
nodes carry 3 to 9 fF and the gaps are about 2.5 times the schematic's. The
longer overlap gaps only delay the start of track, but the longer early gap
deepened BOT's dip in hold, and its path was widened later (see BOT's dip in
hold set by the input's slope).

SAR trial before the switch opened
----------------------------------
With the phase generator first drawn, and M_S's gate still discharged from
PHI1B, M_S opened up to about 3.4 ns after CLK's fall at ss. The conversion bench took the CDAC's plates off
HOLD 2 ns after CLK's fall and began the first trial at 3 ns, so M_S still
held HOLD at the start of the trial and BOT's dip read -3 mV in place of
-14 mV at ss_hot. The bench now waits 5 ns, and reads BOT's drift 20 ns after
the trial, as before. The datasheet gives the 5 ns as the SAR's wait.

PAD-to-HOLD coupling inside M_S
-------------------------------
The drawn switch coupled about 20 fF from PAD to HOLD, which was taken to lie
in their side-by-side Metal3 tracks. Moving the PAD track to the top of the
channel left 19.35 fF (extraction of a hand-drawn variant): the coupling was
in M_S's own strips, 0.21 um apart in Metal1 with full-length Metal2 over
them. M_S's PAD strips now carry their Metal2 and vias only at the top and its
HOLD strips only at the bottom, HOLD leaves downwards to a track under the
rails, and the coupling is 8.43 fF.

BOT's dip in hold set by the input's slope
------------------------------------------
The lowest BOT in hold was -48.3 mV at ss_hot against the row's -50 mV. Most
of it was not the PAD coupling (about -2.4 mV) but the time between Mb's and
M_S's opening, when BOT floats and follows the input through M_S: 3 ns into
hold BOT spread from -46 to +13 mV with the input's slope (ss_hot sample run),
on top of about -16.5 mV of M_S's turn-off charge. M_S's gate now discharges
from PHI1's fall through a local inverter, 0.4 to 0.6 ns ahead of PHI1B's
rise, and a 24 fF capacitor from that inverter's output to HOLD returns about
a quarter of the turn-off charge. A first return capacitor driven from late
left the minimum at -38.0 mV, because the minimum falls at M_S's cut-off,
before late rises. With the phase generator as a schematic this gave -30.7 to
-36.1 mV over the corners.

The drawn phase generator's early gap then undid it. Its wiring had made the
early gap 1.58 ns at ss_hot (0.54 ns on the schematic), and BOT reached
-49.6 mV at ss_hot and -38.9 mV at tt (sample runs with every block
extracted). The devices of the early-gap path are now wider (Ma1n 1 um, Ma2p
2 um, Mr1n 0.6 um, Ms1p and Mo1n 1 um, at the same lengths), which brings the
drawn early gap back to 0.23 ns at ff_cold and 0.58 ns at ss_hot, and BOT to
-34.3 mV at ss_hot and -29.1 mV at tt.

Leakage over the row with both clamps
-------------------------------------
With the pad-to-VDD2 clamp added as a second copy of the 400 um clamp in 8 um
fingers, the pad leaked 10.6 uA at ff_hot with VDD2 at 0 V and the pad at
1.32 V (leakage bench, clamp as its schematic, hand run), because both clamps
see the whole pad voltage at Vgs = 0. The plan's remedy, a longer channel with
more width, does the opposite in the kit's model: the off-current per um at
ff and 125 C rises with L (12.3 nA/um at 0.13 um, 29 at 0.18 um, 63 at
0.3 um, for 8 um fingers), while it falls in narrow fingers (9.7 nA/um at
4 um, 8.1 at 2 um) for 5% less on-current. The clamp is now 100 fingers of
4 um at L 0.13 um, and the leakage is 8.53 uA at worst.

Clamp timer margins below zero with two clamps
----------------------------------------------
Adding Mclamp_dd took clamp_timer from +0.138 to -0.121 V at ss_hot (hand run,
clamp as its schematic). In the stress to VSS2 the second clamp charges the
floating VDD2 during the pulse's rise, so at the start of the judged window
the pad stands 0.24 V lower and GC with it. Each change that made GC follow
the pad faster also lowered the pad, since the clamp then conducted earlier.
In the stress to VDD2, VDD2_E rides up with VSS2 to about 1.2 V and leaves
Mp1_dd about 0.8 V of drive. The four attempts are recorded in doc/attempts
(timer_margin_1 to 4). Returning C_E to VDD2 (the fourth) lifted VDD2_E
through VDD2 in the stress to VSS2 and took the pad to 3.35 V at ss_hot. Both
rows stay open in signoff/pending.

Phase buffer device alone under the Metal1 area rule
----------------------------------------------------
A 2 um single-finger sg13_lv_pmos from the kit's generator, placed alone with
``viagate 0 conn_gates 1`` and a guard ring (the settings of the row's drawing
procedures), failed M1.d (0.09 um2) twice in the kit's DRC deck, because the
Metal1 of each of its two gate contacts, 1.22 um above and below the device's
centre, is an island. In the drawn buffer the upper contact carries the gate's
Metal1 up to its column and the lower one gets the row's Metal1 pad, and the
cell is clean.

Whole-cell runs that did not get faster
---------------------------------------
With the differential version the whole of CI is well over its budget, so we
tried three ways to make a whole-cell run cheaper, each on the sampling bench
at tt (hand runs on revision 03bff23). None of them stayed.

Magic extracts each of the clamp's 100 fingers as a device of its own, and
the clamp sits twice in every whole-cell run. Merging the equal fingers into
one device with m=98 ran in 5.0 min against 7.75 min, but moved the SFDR from
87.7 to 97.5 dB and the clamp timer margin at ss_hot from -0.127 to -0.158 V.
The cause was pre_layout: the extraction that signoff simulates sets
pre_layout=0 on every device, and without it the kit's models add their own
overlap and fringe capacitance on top of the extracted capacitors. With
pre_layout=0 the merged clamp gave the fingers' figures to the last digit,
and took 7.5 min. The time goes into the clamp's model with pre_layout=0, not
into the number of its devices, so the merge was dropped.

A maximum step of 0.5 ns in place of 0.2 ns took 9.0 min while five other
runs shared the machine, so it saved nothing that we could see, and the KLU
solver took 1 min 17 s against 1 min 7 s on the first 1.5 us. Only the pad-capacitance bench, which has no fast edge after
its start, now runs with a 0.5 ns step, at half its time and within 0.05% of
its figures, and the start-up record with a step of up to 1 ns (see Sign-off
that did not fit two cores).

With the macro, the same step was tried once more on the sampling record,
each run alone on an otherwise idle machine (hand runs of ``signoff sim
signoff/halo.toml sample --corner tt,ss_cold`` on a commit that was not
kept, with the circuits, benches and drawn geometry of revision fbb75a3, two
cores). A 0.5 ns step took 12.1 CPU-minutes for the two corners against
15.0, 19% less, and moved the SFDR from 87.46 to 87.12 dB at tt and from 71.17 to
71.19 dB at ss_cold, and the VDD2 current from 12.42 to 12.39 uA. A figure
that moves with the step is a figure of the integration as much as of the
circuit, so the record kept its 0.2 ns step until a 0.1 ns step was run
beside it (see The records' step once more).

The power-up record waits 10 us with the pad at 0.6 V before VDD2 ramps. A
wait of 3 us (hand run at ff_hot, both ramps) gave the same Mclamp peaks but
took Mclamp_dd's from 2.30 to 1.78 uA (1 us ramp) and 2.25 uA (10 us ramp),
since its off-current is still rising at 3 us, so the record keeps its 10 us.

Sign-off that did not fit two cores
-----------------------------------
Pinned to two cores, ``.ci/run`` took 1 h 48 min 48 s of its 120 minutes, and
the next steps add runs. The cost of a whole-cell run is almost all device
evaluation: in a hand run of the track-and-hold deck to 0.3 us at tt, with
the macro and the phase generator extracted (ngspice's rusage), 19.0 s
of the 20.9 s went into loading the devices, and with the logic's 256
transistors replaced by a resistor on SAMPLE_EN the load took 10.8 s. The
records need the logic, but the protection rows only need it in reset, so
they now run on the per-pad part with the phase generator at rest
(bench/pad_at_rest.spice), which halved power-up (21.6 s against 40.2 s of
CPU for both ramps at ff_hot, with the same peaks, in ``signoff sim`` runs on
the extracted macro on 2026-12-24, before revision 07e3e68). Holding the three phases with
resistors in place of the phase generator at rest took 18.6 s and gave the
same peaks as well, but then resistors stand in for a block of the cell, so
it was not kept.

The start-up record took a step of 0.2 ns through the whole supply ramp,
where nothing moves fast. With the step left to the solver up to 1 ns the
record has 40% of the timepoints and its held samples agree within 2 uV at
tt (``signoff sim`` on the extracted macro, before revision 07e3e68), and in the clean-clone run it took 6.2 core-minutes for five corners.

The track-and-hold bench waited five periods for a boost capacitor that is
already charged in the first track phase, and ran a 0.1 ns step. Starting the
levels in the first track phase and taking a 0.2 ns step each moved the
fitted sampling instant by 2 to 4 ps at tt (``signoff sim`` on the extracted
macro, before revision 07e3e68), but each also moved the quadratic
coefficient of tau by about a third, and with it the model's SFDR at 31/64 fs
from 88.3 to 85.6 dB at tt. The fit over five levels does not resolve tau's
curvature well enough for the model's spectrum to be better than a few dB;
the held samples that the model row judges moved by 6 uV. A denser set of
levels would pin the curvature down, at the cost of the time just saved, and
is not done.

On two cores the differential record's five runs take three rounds, and the
last leaves a core idle for one run (about 10 minutes). halo's planted faults
leave one idle for six minutes too, which the blocks' configurations fill
(they ended 6 s before halo in the clean-clone run). Started beside halo's faults on the one free core, the record would run
its corners one after another and end later, so on two cores it waits for
halo.

A Metal3 island on the detector's VDD2 drop
-------------------------------------------
In the per-pad macro, the detector's VDD2 pin is taken up to a Metal4 strap
to the top rail through a via stack. The first macro failed M3.d (Metal3 area
at least 0.144 um2) in the kit's DRC deck, because the stack's Metal3 landing
was only the via's enclosure. The landing is now a Metal3 pad of the area the
rule asks for, and the macro is clean.

A strap sheet wider than the TopMetal2 slit rule
------------------------------------------------
The integrator's straps first joined the pad landing to both clamps' drain
buses with one TopMetal2 sheet across both buses and the landing between
them. A hand DRC run of
the straps over the macro failed Slt.c.TM2, which asks for slits in TopMetal2
wider than 30 um. The sheet is now two sheets 20 um tall, one over each
clamp's bus, each touching the pad landing, and the hand run was clean. The
straps are not signed off, so this run is not repeated in CI.

Clamp gate probes lost in the flat macro
----------------------------------------
The stress decks read each clamp's gate as xdut.xpad.xclamp.gc, a net inside
the clamp's subcircuit. With the macro extracted as one flat netlist that
name no longer exists: signoff names the nets of a drawn cell by the labels
in its top cell, and the clamps' gates were labelled only inside the clamp
cell. Both clamps' gates and VDD2_E are now labelled in the macro's top cell
(xclamp_gc, xclamp_dd_gc, vdd2_e), and the decks probe
xdut.xpad.xmacro.xclamp_gc and its like, which the whole-cell runs always
take from the extracted macro.

One detector for both clamps
----------------------------
Both clamps' triggers shared one detector node, VDD2_E, whose timer capacitor
C_E returned to VSS2. In the stress to VDD2, VSS2 floats up about 0.9 V and
carries VDD2_E with it, so Mp1_dd kept less drive: with the flat top held for
10 ns the pad climbed to 2.27 V at ff_cold as VSS2 charged (1.85 V for the
2 ns pulse). In the stress to VSS2, Mclamp_dd charged the floating VDD2
through the whole pulse, to 1.60 V at ss_hot. The fourth timer attempt had
moved that one C_E to VDD2, which only moved the fault to the other stress.
Each clamp now has a detector of its own, with C_E returned to the clamp's
own return rail: the timer then runs against the held rail, and the floating
rail carries the other detector with it, so the other clamp stops conducting
once that rail has risen (within about 0.5 ns at ss_hot). VDD2's
peak in the stress to VSS2 fell to 1.30 V at ss_hot and the held stress to
VDD2 stays at 1.48 V at ff_cold (runs of ``signoff sim`` on the extracted
macro, doc/attempts/timer_margin_5.rst). Both timer rows in volts stay open,
out of reach: their reference clamp carries the whole 0.3 A at 2.4 V with its
bulk at its source, which with two clamps is neither clamp's operating point.

A TopMetal1 sliver on the second detector's pad feed
----------------------------------------------------
The pad feed's TopMetal1 column was extended from the first detector to the
second, 2 um wide from x 56.9. The via stack to the second detector's PAD pin
has a TopMetal1 landing 1.46 um wide centred at x 57.6, which stands 0.03 um
left of the column; at the column's end, where no other TopMetal1 surrounds
it, that step left a notch under the 1.64 um width of TM1.a in the kit's DRC
deck. The column now starts at x 56.8, over the whole landing, and the macro
is clean.

Planted faults for the second detector that no row caught
---------------------------------------------------------
The first slip planted for the second detector was the one a copied line
gives: its C_E returned to VSS2 like the first's, which is the shared timer
again with one more detector. It took the pad in the held stress to VDD2 to
2.28 V at ff_cold (schematic macro; 1.48 V for the design as drawn, extracted),
under the 3.0 V row. The rows that the protection decks judge were run only
at that corner with it; the timer rows, which are out of reach, move too. The second, the lower-plate strap to VDD2 left out, so that C_E
floats on its plate's own capacitance, took that pad to 2.60 V at ff_cold
(extracted macro), still under the row, and the macro's LVS passed with the
open net in the schematic. Neither is kept as a planted fault, since neither
fails a row that passes without it. The planted fault is the two detectors
swapped between the clamps (tests/faults/detector_swap.patch): Mclamp is then
timed against VDD2, which Mclamp_dd charges in the stress to VSS2, and the pad
reaches 3.79 V at tt against the stress row's 3.0 V. The designs were not
changed to make either of the first two visible.

Sign-off over two cores' 90 minutes again
-----------------------------------------
The clean-clone run of ``.ci/run`` pinned to two cores took 98 min 41 s and
187.3 CPU-minutes on revision 7e6e51f, against 83 min 0 s and 86 min 26 s on
the two revisions before. The detector per clamp added two held-stress rows
(about 50 s a run with a 2 ps step over 10 ns; with the step allowed to grow
to 20 ps on the flat top about 5 s, 0.8 core-minutes for the ten runs, the
pad peak moving by under 0.3 mV) and one planted fault (about 1.5 core-minutes). The rest is the
machine: run side by side just after, the 64-sample record at tt took 540.6 s
on this revision and 542.8 s with the shared detector of 4b5faac, while it
averaged about 425 s a corner in the run of 07e3e68. A first clean-clone run,
made while other sign-off runs shared the machine, was stopped at 66 minutes.
A 20 ps step on the 2 ns stress decks would save about 3 minutes on two
cores, but moved the pad against VDD2 by 3.6 mV at ss_hot and the timer
margins by up to 5 mV, so it was not taken. The CI budget stood open
(ci_budget in signoff/pending) until the whole-cell records won back the
time, below.

The records' step once more
---------------------------
The three whole-cell records (the 64-sample record, the model's record and
the differential record) took about two thirds of the CPU time of halo and
halo_diff, and kept a 0.2 ns step because a 0.5 ns step had moved the SFDR.
What that step was worth had not been measured against a finer one. Each
record was run at tt with a 0.1 ns step, with 0.2 ns and with the step left
to the solver up to 1 ns, by hand on the decks that the clean-clone run of
7e6e51f had written, each alone on one core:

.. list-table::
   :header-rows: 1

   * - Record
     - Step
     - CPU time
     - Held samples against the 0.1 ns step
     - SFDR
   * - 64 samples
     - 0.1 / 0.2 / 1 ns
     - 747 / 537 / 362 s
     - 13.7 uV (0.2 ns), 12.7 uV (1 ns)
     - 86.75 / 87.03 / 87.15 dB
   * - model, 16 samples
     - 0.1 / 0.2 / 1 ns
     - 260 / 187 / 132 s
     - 13.3 uV (0.2 ns), 9.2 uV (1 ns)
     -
   * - differential, 32 samples
     - 0.1 / 0.2 / 1 ns
     - 826 / 630 / 367 s
     - 24.0 uV (0.2 ns), 20.3 uV (1 ns)
     - 103.6 / 100.8 / 98.9 dB

The 0.2 ns step is no closer to the finer step than the 1 ns step is. The
single-ended SFDR scatters by about 0.5 dB either way, since its largest spur
(about 18 uV) is the size of the integration's own error, and a 0.5 ns step
gave 87.39 dB. The differential SFDR is set by a third harmonic of 5 to
9 uV at tt, and it falls as the step grows (99.9 dB at 0.5 ns), so a coarser
step reads that row low. The KLU solver in place of the default one, with the
0.2 ns step, took 544 s on the 64-sample record (537 s without) and 585 s on
the differential one (630 s), gave 86.41 dB and 100.8 dB, and left the held samples 13.4 and 24.0 uV
from the 0.1 ns step. It saved time on the differential record alone, and
was not taken. The records now take a step of up
to 1 ns, and their moved figures are in the design review (Runs). With it
the clean-clone run pinned to two cores passed in 80 min 16 s and 152.3
CPU-minutes (revision a579e10).
