# Recorded case of the output-range sweep

These files are generated, and are not to be edited by hand. ngspice wrote them for the case
`output_range_tt` of `python/characterise/decks/output_range.sp` and the case `output_rx_tt` of
`output_rx.sp`, run through `characterise.runner.run_cases` on 2026-12-25 on the netlist extracted
by the signoff run of 60c6d17 that ended SIGNOFF PASS, before these decks were committed. A
`.txt` file is a table that the deck's `wrdata` wrote, and `output_rx_tt.out` is what ngspice
printed. `python/tests/test_characterise_output_range.py` reads them without running ngspice.
