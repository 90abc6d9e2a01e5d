# The counter's clear comes from CSN through a gate, so CTS takes it for a
# branch of the CSN tree and pads the real tree with delay buffers to match it.
# We keep CTS off that net; STA still times it from CSN.
set_cts_config -skip_nets count_clear_n
