# Stock synthesis of the flow, with ABC started afresh for each call
# Yosys otherwise keeps one yosys-abc process and waits on a pipe for its
# prompt. In a CI run under full load both sat at 0 % CPU until the bench
# timed out, so ABC is named through a wrapper, which Yosys runs the older
# way: one process for each call, with its own script file.
yosys scratchpad -set abc.exe [file join [file dirname [file dirname [file normalize [info script]]]] scripts abc_fresh.sh]
source $::env(SCRIPTS_DIR)/synth.tcl
