# Start-up pull-up without a model at ss

The weak start-up pull-up was first a single pfet_01v8 of 0.42/20. ngspice stopped at the ss corner with a negative Pclm in that device's model bin, so no bench could run there. Two 0.5/20 devices in series now give about 0.3 uA, and MSU2 holds SU within 30 mV of VSS once VBN is up, so MSU3 leaks femtoamperes (row startup_release).
