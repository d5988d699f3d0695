Design review: cases of the second reading
==========================================

Two cases found by a second reading of the plan and the specification held
for the plan. They are entered here briefly; the project's full review table,
with R1 to R9 and the runs that cover each, is docs/review.md (rows S1, S2).
Figures are from ``signoff run signoff/olocomparator.toml`` on the schematic
netlists.

S1. Fold lines remember the last decision
-----------------------------------------

After a full-scale input of one sign, one fold mirror's gate line holds no
current and the other the whole tail current. If the latch is released before
the lines refill, a 1 mV input of the opposite sign repeats the old decision.

* Fix in the circuit: the PMOS reset of OP and ON is held about 5 ns after EN;
  no switch sits between a pair's drain and its line; a 1 uA bleed keeps the
  NMOS pair's loads defined.
* Run that shows it: benches/delay.sp precedes each 1 mV decision with a
  full-scale decision of the opposite sign; the project's row ``memory``
  compares the trip points after either history.
* Status: still open and listed in signoff/pending. The 1 mV decisions after
  full-scale opposite ones are right at every corner, but the trip points
  after the two histories differ by up to 0.8 mV against 0.1 mV.

S2. Off-current near the rails with one pair conducting
-------------------------------------------------------

At cm = 0 or 1 only one input pair conducts, so the evaluation current in
VDDA is a third of its mid-range value and the always-on PB branch plus
leakage weighs three times more in the 1 % off-current figure. A bench with
no common mode would run mid-range and pass.

* Fix in the bench: benches/preamp_current.sp runs cm = 0, 0.5 and 1 at every
  corner and the figure is the worst.
* Status: still open and listed in signoff/pending. The PB branch is 35 to
  57 nA, under 1 % with one pair on, but each fold line decays through its
  own diode after the split and keeps the figure at 4.1 to 11.4 %.
