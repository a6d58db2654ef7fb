"""cinlna: figures from the benches' ngspice tables and the production tester procedure.

measure -- reads wrdata tables (ac, noise, sp) and prints S11, gain, NF, K, delta, mu.
tester  -- two-level detector readings to gain, and the test-mode procedure on a run folder.
"""
