* Trapezoidal integration for decks that average currents

* The configuration sets Gear, because the trapezoidal rule rang from one
* time point to the next on the regulation divider's top plate in the whole
* circuit. A deck whose figure averages branch currents over whole clocks
* takes the trapezoidal rule again, because it integrates a capacitor's
* current to exactly its charge. Under Gear the stage deck's mean substrate
* current read 148 nA, where the trapezoidal rule gives 1.3 nA.
.options method=trap
