* header for the shared-start tests: no models, one option
.option reltol=1e-3
