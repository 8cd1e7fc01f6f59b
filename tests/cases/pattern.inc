* Photodiode pattern parameters for the eye script's tests
.param data_start=100n bit_time=0.8n data_seed=1 data_bits=825 i_high=10u edge_time=100p
