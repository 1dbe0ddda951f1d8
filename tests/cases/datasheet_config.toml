[[spec]]
name = "power"
figure = "macro.power_uw"
max = 60

[[spec]]
name = "encoder_energy"
figure = "flow.encoder_energy_pj"
