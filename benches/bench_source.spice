* BENCH CURRENT SOURCE
* 10 uA from the bench's own supply into ibias, with 20 MOhm across it. Its current falls to zero
* as the voltage across it falls below about 0.2 V, as a real source loses compliance (9.6 uA at
* 0.2 V, 1.4 uA at 0 V, 0.16 uA at -50 mV). The knee is a smooth softplus: a max() there gave NaN
* in the transient operating point and at the supply hold's release. An ideal source drives ibias
* far above vdd while vdd is low.
.subckt bench_source bench ibias
bi bench ibias i = 10u*tanh(0.2*ln(1 + exp(v(bench, ibias)/0.02)))
r bench ibias 20meg
.ends bench_source
