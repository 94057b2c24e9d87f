Pad leakage with VDD2 off and on
.include pad_at_rest.spice

* per-pad part and CDAC load
Xdut PAD HOLD BOT VDD2 0 pad_at_rest
XCdac HOLD BOT cap_cmim w=36.5u l=36.5u

* supply off for 5 us, then ramped to 1.32 V
Vsupply supply 0 pwl(0 0 5u 0 6u 1.32)
Rsupply supply VDD2 1

* pad at 1.32 V, then at 0 V until 9 us, then up in 0.11 V steps of 1 us
Vpad pad_source 0 pwl(0 1.32 5u 1.32 5.1u 0
+ 9u 0 9.01u 0.11 10u 0.11 10.01u 0.22 11u 0.22 11.01u 0.33 12u 0.33 12.01u 0.44
+ 13u 0.44 13.01u 0.55 14u 0.55 14.01u 0.66 15u 0.66 15.01u 0.77 16u 0.77 16.01u 0.88
+ 17u 0.88 17.01u 0.99 18u 0.99 18.01u 1.10 19u 1.10 19.01u 1.21 20u 1.21 20.01u 1.32)
Rpad pad_source PAD 1

.control
set num_threads=1
save i(Vpad)
* Every current is read at the end of a flat stretch, where a 10 ns step
* gives the same figures as 2 ns.
tran 10n 21u

* powered down, settled after 5 us at 1.32 V
let down_current = 0
meas tran down_current find i(Vpad) at=4.99u
if down_current ne 0
  let powered_down_ua = 1e6*abs(down_current)
  echo "powered_down_ua = $&powered_down_ua"
end

* powered, largest current of the pad steps, each read at its end
let largest = 0
let step = 0
let missing = 0
while step < 13
  let read_time = (8.99 + step)*1u
  let step_current = 0
  meas tran step_current find i(Vpad) at=$&read_time
  if step_current eq 0
    let missing = missing + 1
  end
  if abs(step_current) > largest
    let largest = abs(step_current)
  end
  let step = step + 1
end
if missing eq 0
  let powered_ua = 1e6*largest
  echo "powered_ua = $&powered_ua"
end
.endc
.end
