# records outside CI, each a table under doc/records with the run that made it
RECORD := $(TCLSH) tools/records.tcl -jobs 2
RECORD_OUT := build/records
RECORD_TABLES := doc/records
RECORD_CORNERS := typical,slow_cold,fast_hot

TWO_TONE_DBM := -33,-30,-27,-24,-21,-18
GAIN_RF_GHZ := 8,8.5,9,9.5,10,10.5,11,11.5,12
GAIN_LO_DBM := -6,-4.5,-3,-1.5,0,1.5,3
COMPRESSION_DBM := -30,-20,-17,-14,-12,-10,-8

MODEL_P1DB_DBM := -40,-30,-25,-20,-17,-14,-12,-10,-9,-8,-7,-6,-5,-4,-3,-2,-1,0

# offset before trim from the 18 signed samples of the calibration row, comparator offset
# from the widest of the three corners of comparator_cm
CALIBRATION_MC := -samples 1000 -seed 1 -offset 1.40,2.72 -comparator 0.774

.PHONY: records record_two_tone record_gain_rf record_gain_lo record_s11 record_compression plots
.PHONY: record_two_tone_typical record_two_tone_slow_cold record_compression_typical record_compression_slow_cold
.PHONY: model_records record_model_p1db record_model_two_tone record_calibration_mc
.PHONY: record_model_p1db_typical record_model_p1db_slow_cold record_model_two_tone_typical record_model_two_tone_slow_cold

records: record_two_tone record_gain_rf record_gain_lo record_s11 record_compression

# linearity at typical and slow_cold, each corner in a table of its own beside the model's
record_two_tone: record_two_tone_typical record_two_tone_slow_cold

record_two_tone_typical: generated layout
	$(RECORD) -corners typical -values $(TWO_TONE_DBM) -out $(RECORD_OUT)/two_tone \
	    -table $(RECORD_TABLES)/two_tone.txt two_tone

record_two_tone_slow_cold: generated layout
	$(RECORD) -corners slow_cold -values $(TWO_TONE_DBM) -out $(RECORD_OUT)/two_tone_slow_cold \
	    -table $(RECORD_TABLES)/two_tone_slow_cold.txt two_tone

record_gain_rf: generated layout
	$(RECORD) -corners $(RECORD_CORNERS) -values $(GAIN_RF_GHZ) -out $(RECORD_OUT)/gain_rf \
	    -table $(RECORD_TABLES)/gain_rf.txt gain_rf

record_gain_lo: generated layout
	$(RECORD) -corners typical -values $(GAIN_LO_DBM) -out $(RECORD_OUT)/gain_lo \
	    -table $(RECORD_TABLES)/gain_lo.txt gain_lo

record_s11: generated layout
	$(RECORD) -corners $(RECORD_CORNERS) -out $(RECORD_OUT)/s11 -table $(RECORD_TABLES)/s11.txt s11

record_compression: record_compression_typical record_compression_slow_cold

record_compression_typical: generated layout
	$(RECORD) -corners typical -values $(COMPRESSION_DBM) -out $(RECORD_OUT)/compression \
	    -table $(RECORD_TABLES)/compression.txt compression

record_compression_slow_cold: generated layout
	$(RECORD) -corners slow_cold -values $(COMPRESSION_DBM) -out $(RECORD_OUT)/compression_slow_cold \
	    -table $(RECORD_TABLES)/compression_slow_cold.txt compression

# the model's records, with Icarus on the parameter set of each corner
model_records: record_model_p1db record_model_two_tone record_calibration_mc

record_model_p1db: record_model_p1db_typical record_model_p1db_slow_cold

record_model_p1db_typical:
	$(TCLSH) tools/records.tcl -corners typical -levels $(MODEL_P1DB_DBM) -out $(RECORD_OUT)/model_p1db \
	    -table $(RECORD_TABLES)/model_p1db.txt model_p1db

record_model_p1db_slow_cold:
	$(TCLSH) tools/records.tcl -corners slow_cold -levels $(MODEL_P1DB_DBM) -out $(RECORD_OUT)/model_p1db_slow_cold \
	    -table $(RECORD_TABLES)/model_p1db_slow_cold.txt model_p1db

record_model_two_tone: record_model_two_tone_typical record_model_two_tone_slow_cold

record_model_two_tone_typical:
	$(TCLSH) tools/records.tcl -corners typical -levels $(TWO_TONE_DBM) -out $(RECORD_OUT)/model_two_tone \
	    -table $(RECORD_TABLES)/model_two_tone.txt model_two_tone

record_model_two_tone_slow_cold:
	$(TCLSH) tools/records.tcl -corners slow_cold -levels $(TWO_TONE_DBM) -out $(RECORD_OUT)/model_two_tone_slow_cold \
	    -table $(RECORD_TABLES)/model_two_tone_slow_cold.txt model_two_tone

record_calibration_mc:
	$(TCLSH) tools/records.tcl -corners typical $(CALIBRATION_MC) -out $(RECORD_OUT)/calibration_mc \
	    -table $(RECORD_TABLES)/calibration_mc.txt calibration_mc

# gnuplot-nox draws the pictures from the tables alone, so no simulation runs here
plots:
	$(TCLSH) tools/plot_records.tcl -records $(RECORD_TABLES) -iq $(IQ_PLOT_TABLES) -out doc -work $(RECORD_OUT)/plots
