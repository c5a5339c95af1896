"""Sizing, layout and characterisation of the loop-filter op-amp of a second-order SC delta-sigma modulator."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
