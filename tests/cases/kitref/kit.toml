# The kit's typical corner of sg13g2_stdcell, for the kit reference test
# (make kitref). It includes the project's configuration for its [models]
# waveform, the input edge that every characteriser deck uses.
include = "signoff/malift.toml"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
