# ------------------------------------------------------------------------------
# crossings.toml  Block benches at the crossings of the ranges
# ------------------------------------------------------------------------------
# Run by scripts/crossings.py outside CI. The limits are the project's rows.

kind = "models"
kit  = "sky130"

[models]
no_liberty = "block benches at the crossings of the supply, temperature and passive ranges"

# ---- Crossings ----------------------------------------------------------------
# Slow devices cold at the highest supply, fast devices hot at the lowest, and
# the passives at the opposite end from the transistors

[[corner]]
name    = "ss_cold_1v98"
process = "ss"
vdd     = 1.98
temp    = -40
res     = "high"
cap     = "high"
params  = {vddd = 1.98, vref = 0.8}

[[corner]]
name    = "ff_hot_1v62"
process = "ff"
vdd     = 1.62
temp    = 125
res     = "low"
cap     = "low"
params  = {vddd = 1.62, vref = 0.8}

[[corner]]
name    = "ff_hot_rc_high"
process = "ff"
vdd     = 1.98
temp    = 125
res     = "high"
cap     = "high"
params  = {vddd = 1.98, vref = 0.8}

[[corner]]
name    = "ss_cold_rc_low"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"
params  = {vddd = 1.62, vref = 0.8}

# ---- Blocks -------------------------------------------------------------------

[library]
cells     = ["redac_driver", "redac_rcnet", "redac_sh", "redac_buffer", "redac_comp", "redac_bias"]
schematic = "spice/{cell}.sp"

[[cell]]
name       = "redac_rcnet"
layout     = "build/layout/redac_rcnet.gds"
parasitics = "c"

[[cell]]
name       = "redac_driver"
layout     = "build/layout/redac_driver.gds"
parasitics = "c"

[[bench]]
name = "driver"
deck = "benches/driver.sp"

[[bench]]
name = "rcnet"
deck = "benches/rcnet_tau.sp"

[[bench]]
name = "comp"
deck = "benches/comp.sp"

[[bench]]
name = "sh"
deck = "benches/sh.sp"

[[bench]]
name    = "buffer_ac"
deck    = "benches/buffer_ac.sp"
post    = "python3 -m redacmeas.buffer_ac $SIGNOFF_DIR/buffer_ac.dat"
minutes = 20

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "leak_nrc"
deck = "benches/leak_nrc.sp"

# ---- Project lines ------------------------------------------------------------

[[spec]]
name   = "driver_r_diff"
figure = "driver.r_diff_ohm"
max    = 400

[[spec]]
name   = "driver_gap"
figure = "driver.bbm_gap_ns"
max    = 1

[[spec]]
name   = "driver_prer_residue"
figure = "driver.prer_residue_uv"
max    = 20

[[spec]]
name   = "rcnet_tdel_ratio"
figure = "rcnet.tdel_over_tau1"
min    = 5

[[spec]]
name   = "comp_decide"
figure = "comp.decide_ok"
min    = 1

[[spec]]
name   = "sh_droop"
figure = "sh.droop_max_uv"
max    = 78

[[spec]]
name   = "sh_step"
figure = "sh.step_err_uv"
max    = 390

[[spec]]
name   = "sh_out_glitch"
figure = "sh.out_glitch_uv"
max    = 195

[[spec]]
name   = "buffer_pm"
figure = "buffer_ac.pm_deg"
min    = 55

[[spec]]
name   = "bias_startup"
figure = "startup.ibias_ratio"
min    = 0.95
max    = 1.05

[[spec]]
name   = "leak_nrc"
figure = "leak_nrc.leak_nrc_pa"
max    = 100
