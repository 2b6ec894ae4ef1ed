"""Characterisation: delay bench, ngspice sessions and the tables that cemgen.liberty writes."""
