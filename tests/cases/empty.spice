* a subcircuit with no devices, for the checks' missing-input tests
.subckt empty A
.ends empty
