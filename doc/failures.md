# Design failures

Each entry gives what failed, its cause, and the fix. They are in the order they were met.

## Loop and benches

**Behavioural oscillator never moved its phase.** The behavioural DCO integrates its frequency error on a
capacitor with a large leak resistor. The operating point balanced the integrating current against the leak,
so the phase sat at a large constant and the first behavioural loop drifted open-loop. The integrating source
is now off at the operating point, so the phase starts at zero.

**Bang-bang detector built of XSPICE gates had a dead zone.** An `adc_bridge` sees a crossing only at a time
point, so the behavioural detector flipped anywhere within a 5 ps step and the loop wandered inside that
window with long runs of one sign. The lock detector never passed. The settling run now uses the transistor
`bbpd`, and only the oscillator and dividers are behavioural.

**The whole deck's operating point did not converge with the logic in the loop.** With the `d_cosim` bridges
closing a loop through the divider and detector, gmin and source stepping failed and ngspice fell back to a
transient operating point that ran for more than 10 minutes. The same deck with the codes as fixed levels
converges in 3 s. The loop bench now takes that operating point as `.ic` lines and starts the run with the
logic under `uic`. The simulation wrapper of the logic holds its outputs at the presets with the bias on until
the presets are loaded, so the bias enable has no glitch at the start.

**Tracking gear could not hold after a 25 ps phase step.** With 32 cycles in each gear, the phase settled in
gear 3 within 130 ns, but the integrator had moved about 0.5 LSB during the step (α/β = 1/32 there) and gears 4
to 6 (α = β/256) had no time to take it back. In tracking, β = 1/4 LSB cannot hold a 0.5 LSB error, so the phase
ran away at about 0.2 ps a cycle and lock never came. The integrator's time constant is β/α, which is 128 to 256
REF cycles in these gears. The phase-step run now dwells 112 cycles in each gear. The default dwell of 32 cycles,
and the 2 µs that the plan gives to the gear steps, must be checked against this time constant by the model's
cold start (pending).

## Blocks

**Q-leading mode survived at ff.** With a coupling lag of atan(m), about 21°, a kick toward the wrong sequence
was still running 38 ns later at ff. The coupling resistor was raised to give about 35° of lag. Every corner
now returns to Q lagging within 5 to 15 ns, and the amplitude rose by 4 to 6 %.

**Coarse-bank switch drains were not lifted.** The lift resistors of the off switches were first tied to the
code pin, and the kit buffer driving it settled at 0.35 V. A second inverter in the bank now drives the lift
resistors.

**Peak detector clamped at vdd.** DC-coupled to the tank, the follower gate reached vdd + A and held `vpk` at
vdd. The tank now reaches the followers through small coupling capacitors, with the gates biased at 0.65 vdd.

**Fine code missed timing at the slow corner.** With the code computed in the same REF cycle, a quick timing
check on the kit's slow library gave −2.2 ns from the integrator through the ΔΣ to the code. A register on the
fine code fixes it, and the latency is now one REF cycle, within the 1.5-cycle budget.

**Cold start in the logic bench did not converge without a divider reset.** Acquisition started at an
arbitrary DIV phase. The sequencer now resets the divider for one REF cycle after band search, after a hop and
on relock, and releases it on a REF edge.
