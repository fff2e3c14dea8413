.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==========================
coqui-sigma design notes
==========================

1. Failures and fixes
=====================

Each note below records a failure met while the first transistor cut was built, with its cause and the fix that the design or bench now carries.

1.1 Whole-modulator run time
----------------------------

A 24-cycle run of the whole modulator at tt took 373 s of CPU time with ngspice's default SPARSE solver and Gear integration, about 15 s a cycle, so one 144-cycle run would have taken 36 min. The cause is the size of the circuit (about 1,000 MOSFETs) and about 500 time points a cycle around the phase and logic edges. The modulator deck now selects KLU and the trapezoidal rule, which took a 4-cycle run from 68 s to 30 s at tt with the same time points. A 16-cycle run at ss_cold then took 161 s (on a loaded machine), so a full run at ss_cold is expected near 24 min, inside the 60 bench minutes.
