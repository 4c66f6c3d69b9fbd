# HOP drives the five flops straight from the pin
# A tree of buffers would only add its insertion delay to every switch line, and the port's
# own driver carries five clock pins without one.
set_cts_config -skip_nets HOP
