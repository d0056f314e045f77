# the IQ pair's records outside CI, each a table under doc/records with the run that made it
IQ_RECORD := $(TCLSH) tools/records.tcl -jobs 2
IQ_GAIN_RF_GHZ := 8,9,10,11,12
IQ_LO_DBM := -6,-4.5,-3,-1.5,0,1.5,3

.PHONY: iq iq_records record_iq_gain_rf record_iq_lo record_iq_mismatch record_iq_crossing

# the whole IQ pair at typical, as the README's results give it
iq: generated sar
	signoff sim $(IQ_CONFIG) iq_chain --corner typical --out build/iq/chain

iq_records: record_iq_gain_rf record_iq_lo record_iq_mismatch record_iq_crossing

record_iq_gain_rf: generated sar
	$(IQ_RECORD) -corners $(RECORD_CORNERS) -values $(IQ_GAIN_RF_GHZ) -out $(RECORD_OUT)/iq_gain_rf \
	    -table $(RECORD_TABLES)/iq_gain_rf.txt iq_gain_rf

record_iq_lo: generated sar
	$(IQ_RECORD) -corners typical -values $(IQ_LO_DBM) -out $(RECORD_OUT)/iq_lo \
	    -table $(RECORD_TABLES)/iq_lo.txt iq_lo

# 20 mismatch samples of the whole pair at each corner, calibration and conversion in
# each, six at a time because each takes several minutes
record_iq_mismatch: generated sar
	$(TCLSH) tools/records.tcl -jobs 6 -corners $(RECORD_CORNERS) -out $(RECORD_OUT)/iq_mismatch \
	    -table $(RECORD_TABLES)/iq_mismatch.txt iq_mismatch

record_iq_crossing: generated sar
	$(IQ_RECORD) -values $(IQ_GAIN_RF_GHZ) -out $(RECORD_OUT)/iq_crossing -table $(RECORD_TABLES)/iq_crossing.txt iq_crossing
