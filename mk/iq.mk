# the IQ pair's records outside CI, each a table under doc/records with the run that made it
# The first IQ pair's tables are kept in doc/records/first_iq_pair, written with
# IQ_RECORD_TABLES=doc/records/first_iq_pair on the command line.
IQ_RECORD_JOBS := 2
IQ_RECORD := $(TCLSH) tools/records.tcl -jobs $(IQ_RECORD_JOBS)
IQ_RECORD_TABLES = $(RECORD_TABLES)
IQ_GAIN_RF_GHZ := 8,9,10,11,12
IQ_LO_DBM := -6,-4.5,-3,-1.5,0,1.5,3,4.5,6
IQ_COMPRESSION_DBM = $(COMPRESSION_DBM)

# the variants' LO plot reads the pair with LO amplifiers
IQ_PLOT_TABLES := doc/records

.PHONY: iq iq_records record_iq_gain_rf record_iq_lo record_iq_mismatch record_iq_crossing
.PHONY: record_iq_lo_typical record_iq_lo_slow_cold
.PHONY: record_iq_compression record_iq_compression_typical record_iq_compression_slow_cold

# the whole IQ pair at typical, as the README's results give it
iq: generated sar
	signoff sim $(IQ_CONFIG) iq_chain --corner typical --out build/iq/chain

iq_records: record_iq_gain_rf record_iq_lo record_iq_compression record_iq_mismatch record_iq_crossing

record_iq_gain_rf: generated sar
	$(IQ_RECORD) -corners $(RECORD_CORNERS) -values $(IQ_GAIN_RF_GHZ) -out $(RECORD_OUT)/iq_gain_rf \
	    -table $(IQ_RECORD_TABLES)/iq_gain_rf.txt iq_gain_rf

# gain and image rejection against LO drive, each corner in a table of its own
record_iq_lo: record_iq_lo_typical record_iq_lo_slow_cold

record_iq_lo_typical: generated sar
	$(IQ_RECORD) -corners typical -values $(IQ_LO_DBM) -out $(RECORD_OUT)/iq_lo \
	    -table $(IQ_RECORD_TABLES)/iq_lo.txt iq_lo

record_iq_lo_slow_cold: generated sar
	$(IQ_RECORD) -corners slow_cold -values $(IQ_LO_DBM) -out $(RECORD_OUT)/iq_lo_slow_cold \
	    -table $(IQ_RECORD_TABLES)/iq_lo_slow_cold.txt iq_lo

# input 1 dB compression point of the lesser path, with the followers' lowest current
record_iq_compression: record_iq_compression_typical record_iq_compression_slow_cold

record_iq_compression_typical: generated sar
	$(IQ_RECORD) -corners typical -values $(IQ_COMPRESSION_DBM) -out $(RECORD_OUT)/iq_compression \
	    -table $(IQ_RECORD_TABLES)/iq_compression.txt iq_compression

record_iq_compression_slow_cold: generated sar
	$(IQ_RECORD) -corners slow_cold -values $(IQ_COMPRESSION_DBM) -out $(RECORD_OUT)/iq_compression_slow_cold \
	    -table $(IQ_RECORD_TABLES)/iq_compression_slow_cold.txt iq_compression

# 20 mismatch samples of the whole pair at each corner, calibration and conversion in
# each, six at a time because each takes several minutes
record_iq_mismatch: generated sar
	$(TCLSH) tools/records.tcl -jobs 6 -corners $(RECORD_CORNERS) -out $(RECORD_OUT)/iq_mismatch \
	    -table $(RECORD_TABLES)/iq_mismatch.txt iq_mismatch

record_iq_crossing: generated sar
	$(IQ_RECORD) -values $(IQ_GAIN_RF_GHZ) -out $(RECORD_OUT)/iq_crossing -table $(RECORD_TABLES)/iq_crossing.txt iq_crossing
