# A small search for the determinism test: two stepped variables and one length, at tt

[search]
seed = 7
population = 3
neighbours = 1
budget = 6
workers = 2
noise_margin = 0.05
contenders = 1
rounds = 1
tie = 0.01

[widths]
"sky130_fd_pr__nfet_01v8" = 1.5
"sky130_fd_pr__pfet_01v8" = 2.0
"sky130_fd_pr__pfet_01v8_lvt" = 8.0
"sky130_fd_pr__nfet_g5v0d10v5" = 8.0

[layout]
roles = "designs/headstage/roles.json"
grid = 0.005
multiple = { "pair.fingers" = 4 }
allowed = { "rz.w" = [0.35, 0.69, 1.41, 2.85, 5.73] }

[variables]
"operating.ibias_ua" = { least = 0.2, most = 0.3, step = 0.025 }
"tail.fingers" = { least = 9, most = 13 }
"mirror.l" = { values = [8.0, 20.0] }
