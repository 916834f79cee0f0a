# tb/tb.mk
