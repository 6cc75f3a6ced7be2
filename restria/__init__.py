"""Measurements of the Restria divide-by-three ring divider."""

from restria.waveform import MeasurementError
