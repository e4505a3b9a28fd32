"""Sizing of CMOS analog switches on sky130A, proved against ngspice."""
