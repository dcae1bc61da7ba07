# ------------------------------------------------------------------
# k_sigma_nan.toml  The study's criteria with k_sigma of nan
# ------------------------------------------------------------------
[objectives]
late_input    = "A1"
load_fF       = 10.0
ramp_ps       = 100.0          # straight ramp, 0 to 100 percent
delay_pct     = 50.0           # of VDD
judged_at     = "ss_100C_1v60" # the searches use this corner
also_at       = "tt_025C_1v80" # front from the kept points

[spread]
k_sigma       = nan            # judged value is mean + k sigma of each minimised objective
samples       = 8              # default run
samples_large = 64             # larger Monte Carlo target
seed          = 1

[extraction]
# nominal runs, no mismatch, pre-layout against extracted
t_pd_pct      = 10.0
energy_pct    = 10.0
p_stat_pct    = 5.0
nm_mV         = 10.0
front_points  = 12             # most points laid out per topology and corner

[ranking]
# Extracted front points and the kit's cell are ranked on fresh draws, in
# batches of the usual copies, batch i drawing from first_seed + i.
samples       = 200
batch         = 8
first_seed    = 1001
confidence    = 0.95           # two-sided bootstrap interval of each judged value
resamples     = 2000
resample_seed = 7

[search]
p_crossover   = 0.8
p_mutation    = 0.1
crossover_u   = [-0.5, 1.5]
grid_um       = 0.005
