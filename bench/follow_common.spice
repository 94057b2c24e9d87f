* BOT's follow of a HOLD step with Mb open, shared by the array and macro decks

* CDAC load
XCdac1 hold bot cap_cmim w=25.82u l=25.82u  $ two 1 pF units
XCdac2 hold bot cap_cmim w=25.82u l=25.82u

* bottom-plate phase, Mb opens at 20 ns
Vphi1e phi1e_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rphi1e phi1e_source phi1e 50

* HOLD from 0.6 V, up by 0.4 V at 40 ns through 200 ohm
Vhold hold_source 0 pwl(0 0.6 40n 0.6 40.1n 1.0)
Rhold hold_source hold 200

.control
set num_threads=1
save v(hold) v(bot)
tran 10p 80n

* levels before the step and twice after it
* Mb leaks while BOT sits above VSS2, most at ff and 125 C, so BOT is read at
* 60 and 80 ns and its drift is taken back to the step. A failed measure keeps
* the value set before it, and then nothing is printed.
let hold_before = 1e3
let hold_after = 1e3
let bot_before = 1e3
let bot_early = 1e3
let bot_late = 1e3
meas tran hold_before find v(hold) at=39.9n
meas tran hold_after find v(hold) at=60n
meas tran bot_before find v(bot) at=39.9n
meas tran bot_early find v(bot) at=60n
meas tran bot_late find v(bot) at=80n
let hold_step = hold_after - hold_before
let bot_at_step = bot_early - (bot_late - bot_early)*(60n - 40.05n)/(80n - 60n)
let bot_step = bot_at_step - bot_before
let seen = 0
if hold_before < 1e2 & hold_after < 1e2 & bot_before < 1e2 & bot_early < 1e2 & bot_late < 1e2
  if hold_step > 0.35 & hold_step < 0.45
    let seen = 1
  end
end
if seen
  let bot_follow = bot_step/hold_step
  print bot_follow
else
  echo "error: no HOLD step of 0.4 V was seen, so bot_follow is not printed"
end
.endc
