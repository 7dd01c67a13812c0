# Sawrex logic testbench
