# Recorded cases of the noise and impedance sweeps

These files are generated, and are not to be edited by hand. ngspice wrote them for the cases
`noise_tt_27` and `impedance_tt_27` of `python/characterise/decks/noise.sp` and `impedance.sp`,
run through `characterise.runner.run_cases` on 2026-12-24 on the netlist extracted by the
signoff run of 2026-12-24 that ended SIGNOFF PASS, before these decks were committed. A
`.stdout` file is what ngspice printed, and a `.txt` file is the table that the deck's `wrdata`
wrote. `python/tests/test_characterise_ac.py` reads them without running ngspice.
