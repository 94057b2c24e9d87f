Phase buffer skew between its sides, each loaded by its switch and hold array
.include ../circuit/phasebuf.spice
.include ../circuit/bootswitch.spice
.include ../circuit/holdarray.spice

* supply, up in 10 ns from an empty part
Vvdd2 vdd2 0 pwl(0 0 10n {vdd})

* phases in the phase generator's order, track from 20 ns of each period
* PHI1E rises, PHI1B falls 0.4 ns later and PHI1 rises 0.82 ns after that; at
* the end of track PHI1E falls, PHI1 falls 0.35 ns later and PHI1B rises 0.82 ns
* after that, the phase generator's early and overlap gaps at tt. PHI1B's hold
* level follows the supply's ramp, and its track pulses take it down.
Vphi1e phi1e_src 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
Vphi1 phi1_src 0 pulse(0 {vdd} 21.22n 100p 100p 49.03n 100n)
Vphi1b_level phi1b_level 0 pwl(0 0 10n {vdd})
Vphi1b phi1b_src phi1b_level pulse(0 {-vdd} 20.4n 100p 100p 50.67n 100n)

* Each source drives through 2 kohm, about the phase generator's output devices
* at half swing (1.7 kohm at tt for a 1 um NMOS or a 2 um PMOS, 2.8 kohm at
* ss_hot).
Rphi1e phi1e_src phi1e 2k
Rphi1 phi1_src phi1 2k
Rphi1b phi1b_src phi1b 2k

* input at mid-range, one pad for each side
Vin in_src 0 0.6
Rin_p in_src pad_p 200
Rin_n in_src pad_n 200

* device under test
Xbuf phi1 phi1b phi1e phi1_p phi1b_p phi1e_p phi1_n phi1b_n phi1e_n vdd2 0 phasebuf

* P side load
Xswitch_p pad_p hold_p phi1_p phi1b_p vdd2 0 bootswitch
Xhold_p hold_p bot_p phi1e_p 0 holdarray
XCdac1_p hold_p bot_p cap_cmim w=25.82u l=25.82u  $ CDAC, two 1 pF units
XCdac2_p hold_p bot_p cap_cmim w=25.82u l=25.82u

* N side load
Xswitch_n pad_n hold_n phi1_n phi1b_n vdd2 0 bootswitch
Xhold_n hold_n bot_n phi1e_n 0 holdarray
XCdac1_n hold_n bot_n cap_cmim w=25.82u l=25.82u
XCdac2_n hold_n bot_n cap_cmim w=25.82u l=25.82u

* phase routes, estimated as in the top level
Cwire_phi1_p phi1_p 0 10f
Cwire_phi1b_p phi1b_p 0 10f
Cwire_phi1e_p phi1e_p 0 10f
Cwire_phi1_n phi1_n 0 10f
Cwire_phi1b_n phi1b_n 0 10f
Cwire_phi1e_n phi1e_n 0 10f

.control
set num_threads=1
save v(vdd2) v(phi1) v(phi1b) v(phi1e) v(phi1_p) v(phi1b_p) v(phi1e_p) v(phi1_n) v(phi1b_n) v(phi1e_n)
tran 5p 275n 0 20p uic

* Every 50% crossing is taken in the third period, from 215 ns: the rises of
* PHI1E and PHI1 and the fall of PHI1B at the start of track, the others at
* its end. A failed measure keeps the value set before it, and then nothing
* is printed.
meas tran supply find v(vdd2) at=210n
let half = supply/2
let found = 1
foreach node phi1e phi1e_p phi1e_n phi1 phi1_p phi1_n phi1b phi1b_p phi1b_n
  let up_$node = 1
  let down_$node = 1
  meas tran up_$node when v($node)=$&half rise=1 td=215n
  meas tran down_$node when v($node)=$&half fall=1 td=215n
  if up_$node > 1e-6
    let found = 0
  end
  if down_$node > 1e-6
    let found = 0
  end
end

if found > 0
  * skew between the sides
  let skew = vector(6)
  let skew[0] = abs(up_phi1e_p - up_phi1e_n)
  let skew[1] = abs(down_phi1e_p - down_phi1e_n)
  let skew[2] = abs(up_phi1_p - up_phi1_n)
  let skew[3] = abs(down_phi1_p - down_phi1_n)
  let skew[4] = abs(up_phi1b_p - up_phi1b_n)
  let skew[5] = abs(down_phi1b_p - down_phi1b_n)
  let side_skew_ps = vecmax(skew)*1e12
  echo "side_skew_ps = $&side_skew_ps"

  * input to output, the longest and the shortest
  let delay = vector(12)
  let delay[0] = up_phi1e_p - up_phi1e
  let delay[1] = up_phi1e_n - up_phi1e
  let delay[2] = down_phi1e_p - down_phi1e
  let delay[3] = down_phi1e_n - down_phi1e
  let delay[4] = up_phi1_p - up_phi1
  let delay[5] = up_phi1_n - up_phi1
  let delay[6] = down_phi1_p - down_phi1
  let delay[7] = down_phi1_n - down_phi1
  let delay[8] = up_phi1b_p - up_phi1b
  let delay[9] = up_phi1b_n - up_phi1b
  let delay[10] = down_phi1b_p - down_phi1b
  let delay[11] = down_phi1b_n - down_phi1b
  let delay_max_ps = vecmax(delay)*1e12
  let delay_min_ps = vecmin(delay)*1e12
  echo "delay_max_ps = $&delay_max_ps"
  echo "delay_min_ps = $&delay_min_ps"

  * How much the buffer shortens the early gap (PHI1E's fall to PHI1's fall)
  * and the overlap gaps (PHI1B's fall to PHI1's rise, PHI1's fall to PHI1B's
  * rise), the worst of the two sides; negative is shorter.
  let early_in = down_phi1 - down_phi1e
  let early_change = vector(2)
  let early_change[0] = down_phi1_p - down_phi1e_p - early_in
  let early_change[1] = down_phi1_n - down_phi1e_n - early_in
  let early_gap_change_ps = vecmin(early_change)*1e12
  echo "early_gap_change_ps = $&early_gap_change_ps"
  let start_in = up_phi1 - down_phi1b
  let end_in = up_phi1b - down_phi1
  let overlap_change = vector(4)
  let overlap_change[0] = up_phi1_p - down_phi1b_p - start_in
  let overlap_change[1] = up_phi1_n - down_phi1b_n - start_in
  let overlap_change[2] = up_phi1b_p - down_phi1_p - end_in
  let overlap_change[3] = up_phi1b_n - down_phi1_n - end_in
  let overlap_gap_change_ps = vecmin(overlap_change)*1e12
  echo "overlap_gap_change_ps = $&overlap_gap_change_ps"
end
.endc
.end
