SystemVerilog of the logic (ser84, des48, rdfifo, sslms, seq, prbs_gen, prbs_chk, regs). Not built yet; the training algorithm runs as the Python reference in birefdq/training.py.
