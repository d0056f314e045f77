.PHONY: sar_bench sar_flow

sar_bench:
	signoff sim $(CONFIG) sar_bench --corner typical --out build/sar/bench

sar_flow:
	signoff sim $(CONFIG) sar_flow --corner typical --out build/sar/flow
