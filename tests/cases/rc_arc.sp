* 10 kohm from A to Y, whose capacitor the arc deck adds as the load
.subckt RCARC VSS VDD A Y
R1 A Y 10k
.ends
