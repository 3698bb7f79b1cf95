# Sizer settings for the tests, sized to the synthetic gm/ID table of the tests (L from 0.5 to 2 um).

bits: 10
full_scale_ma: 1.0
criterion: binding
confidence: 4.0
eps_sys: 0.005
subunit_error: 0.01
alpha0_max_lsb: 0.45
k_table: [13, 16]
v_out: 1.0

source:
  vsd: 1.0
  saturation_margin: 0.1

search:
  unit_lsb: [4, 8]
  fingers: [1, 3]
  finger_w_um: 0.5
  l_um: [0.5, 2.0]
  l_steps: 12
  max_stack: 32

cascode:
  fingers: [1, 2]
  rout_mohm: 2.0

switch:
  l_um: 0.4
  finger_ua: 50.0
  bodies: [source, vdd]

bias:
  reference_cells: [4, 128]
  shift_l_um: 0.4
  filter_khz: [100, 300]

margins:
  noise: 0.9
  compliance_v: 0.3

selfcal:
  noise_lsb: 0.05
  search_votes: 9
  gap_resolution_lsb: 0.15
  gap_error_rate: 1.0e-4

linearity:
  draws: 400
  screen_draws: 200
  seed: 7
  yield: 0.85
