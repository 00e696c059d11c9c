"""Bench driver and clock sources shared by the lane and the model's block simulations."""

DRIVER_OPEN_SWING = 0.9        # Vppd open circuit, 0.45 Vppd into the matched channel
DRIVER_EDGE = 15e-12           # 20-80%
DRIVER_OHMS = 50
COUPLING = "10n"
CLOCK_EDGE = 20e-12            # 20-80%
CLOCK_OHMS = 100
TRIM_MID = 0b100000
