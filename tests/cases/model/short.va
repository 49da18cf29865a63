// Model file with the V_P polynomial only
parameter real vp_0 = 0.315411885385;
parameter real vp_t = 0.00267751128828;
parameter real vp_t2 = 7.67653289329e-07;
parameter real vp_t3 = -1.22596642346e-08;
parameter real vp_t4 = -2.45256752138e-12;
parameter real vp_s = 0.00231932501345;
parameter real vp_ts = 2.14037617716e-05;
parameter real vp_t2s = 1.124564296e-07;
parameter real vp_s2 = -0.00487590825448;
parameter real vp_ts2 = -5.0424986428e-05;
