"""Analytical models of the dual-tank, capacitively coupled four-core (eight-phase) oscillator.

Submodules
----------
dualtank   -- dual-tank resonances, gate/drain gain, closed-form tank design, coupling caps
adler      -- generalised Adler model of the four-core ring, phase error vs mismatch
startup    -- negative resistance of the adaptive-feedback core and of an N-core ring
phasenoise -- noise factor, phase-noise and FoM helpers

Derivations: docs/theory.md.
"""
from . import adler, dualtank, phasenoise, startup  # noqa: F401

__all__ = ["dualtank", "adler", "startup", "phasenoise"]
