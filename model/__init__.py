# Sawrex link model
