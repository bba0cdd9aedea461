* The four cores as drawn, extracted by make extract. A configuration that
* lists a core replaces it with its own extraction, or its schematic under
* --schematic, so a core's own configuration sees the other three as drawn.
.include ../build/extracted/bias_core.spice
.include ../build/extracted/lna_core.spice
.include ../build/extracted/mixer_core.spice
.include ../build/extracted/ifbuf_core.spice
