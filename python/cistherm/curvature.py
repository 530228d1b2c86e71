"""Written by tools/fit_curvature.py from build/signoff/cistherm.sim.trim/spec/trim/tt/temperature.dat (-40 to 125 degC)."""

KAPPA = -0.451174
