buckle-quad two-tone, a run folder as signoff writes it, cut down to what the records read
.param vdd=2.5
.param tone_dbm=-20
.end
