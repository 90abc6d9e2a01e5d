#!/bin/sh
# ABC for Yosys, one process for each call (flow/synth.tcl, syn/testctl.ys)
exec yosys-abc "$@"
