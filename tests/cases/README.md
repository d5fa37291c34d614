These are test inputs written for this project: `pulse.sp` and `noise_rc.sp` are the ngspice decks that wrote `pulse_*.txt` and `noise_rc.txt`, and the other files are hand-edited copies or empty files that the reader must refuse.
`rc_header.spice` is the header that the shared-start tests in `circuit.test` include.
