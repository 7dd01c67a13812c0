* Termination, behavioural view
.subckt rx_term rxp rxn vcm mute vcc vdd vss
Cpp rxp vss 150f
Cpn rxn vss 150f
Rtp rxp vcm 50
Rtn rxn vcm 50
Cvcm vcm vss 20p
Rmute rxp rxn r = 'v(mute) > 0.6 ? 10 : 1e9'
.ends rx_term
