"""Envelope, level, transition, decision and power measurements for the RF-DAC benches."""


class MeasurementError(ValueError):
    """A waveform or a measurement that cannot give a valid figure."""
