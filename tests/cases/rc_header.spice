* header for the run tests: no models, one option
.option reltol=1e-3
