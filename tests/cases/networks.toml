# ------------------------------------------------------------------------------
# networks.toml  RC networks for scripts/any_network.py and its tests
# ------------------------------------------------------------------------------
# Ohms and farads. Values given on the command line override a case.

# ---- This design, schematic at tt ---------------------------------------------
# R and the capacitances from an ngspice run of redac_rcnet at tt (R at 0.4 V DC,
# C and Cpar at 1 kHz). R_H and R_L from the driver bench at tt on the schematic,
# with the 50 Ohm reference source in R_H.

[redac_tt]
resistance  = 816.98e3
capacitance = 29.09e-12
parasitic   = 0.128e-12
r_high      = 1860
r_low       = 1904
segments    = 16
delay       = 9

# ---- Budget figures of this design --------------------------------------------
# The network behind model/nominal.params, with a 2 kOhm driver

[redac_budget]
resistance  = 770e3
capacitance = 32e-12
parasitic   = 0.12e-12
r_high      = 2000
r_low       = 2000
segments    = 16
delay       = 9

# ---- Published 40 nm example --------------------------------------------------
# FPGA-Based Relaxation D/A Converters With Parasitics-Induced Error Suppression
# and Digital Self-Calibration, Section III.B. The paper's line is continuous, so
# it is cut finely here. Its Tdel of 3.13 ns needs a time scale on the 100 MHz
# sequencer (see --exact-word).

[paper_40nm]
resistance  = 144e3
capacitance = 444e-15
parasitic   = 36e-15
r_high      = 4.2e3
r_low       = 4.2e3
segments    = 64
delay       = 0
