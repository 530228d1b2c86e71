"""Written by tools/fit_curvature.py from build/signoff/cistherm.sim.trim/spec/trim/tt_temp_25.0/temperature.dat (-40 to 125 degC)."""

KAPPA = -0.423870
