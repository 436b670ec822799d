# Model benches: run time of the characterisation deck

The model benches read the analog core at DC for the model's parameters and take the settling constant from one transient step (`benches/include/model_core.sp`). They run at every corner, and `model_inl` also at every mismatch seed, so the deck must stay well under a minute of CPU.

## Failure

The first deck ran each reading as its own analysis: two sweeps of the 37 states, a full-scale sweep, the carry sweep and the transient. It took 59 s of CPU at tt for the agreement bench. Every analysis solved the operating point afresh, at 4.8 s each, with dynamic gmin stepping after the 400 Newton iterations of `itl1`. A trial with the state sweep in quarters or halves of a state, to save points, fell back to gmin stepping at every point and took 267 s and 416 s for a single sweep. A combined sweep that read the carry codes downwards from 1023 also needed gmin stepping 28 times and took 65 s.

## Cause

Newton from the nodesets never converges on this core, so the direct attempt only costs time. A gate that moves by more than an eighth of its swing between two points throws its SRC node far off, as the DC benches found (`doc/notes/dc_benches_convergence.md`), and the downward carry path moved the five binary gates through such steps.

## Fix

The deck now reads everything in one DC sweep in eighths, so the operating point is solved once, and it sets `noopiter`, which goes straight to gmin stepping and halves that solution to 2.2 s. The agreement bench takes the carry codes upwards from code 0, as the dnl bench does, and then returns to state 0. The output shift for the conductance comes from a current drawn at each output through its own ammeter, so the load stays the bench's own. `model_inl` now takes 15.8 s of CPU at tt and `agree` 24.8 s.
