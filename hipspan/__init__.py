"""Measurements on hipspan simulation results."""
