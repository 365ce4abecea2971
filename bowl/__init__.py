"""Bowl: a dual-rail pass-transistor cell library for wave-pipelined arithmetic on SKY130."""
