* Vitane vref window
* The small-signal benches measure only in the locked state, which puts vref inside
* vref_corners' limits. measure/window.py reads the same two values for the scripts.
.param vref_low=0.582 vref_high=0.618
.csparam vref_low={vref_low} vref_high={vref_high}
