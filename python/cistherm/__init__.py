"""cistherm measurement and modelling code."""
