"""freqgain design scripts and measurements"""
