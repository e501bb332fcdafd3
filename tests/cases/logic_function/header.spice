* stand-in header for runs against a stand-in simulator
.temp 27
