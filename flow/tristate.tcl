# The stock synthesis maps no tri-state, so inj would stay an internal
# $_TBUF_ and the final check would stop the run. Map it to the kit's ebufn
# before synthesis instead.
set tristate_map [file join [file dirname [info script]] tristate_map.v]

yosys tribuf
yosys simplemap {t:$tribuf}
yosys techmap -map $tristate_map {t:$_TBUF_}
