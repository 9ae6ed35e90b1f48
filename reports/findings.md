# Findings

Comparisons of method B with method A and the truth bench that lie beyond 2.0 combined standard errors, from method B's analysis in run '.ci/run on a clean clone of commit 8823b43, 2 cores, 2026-12-21'. Each names as its cause the factor of reports/method_b.md that lies furthest from one. They do not gate CI.

- B2_ns_pl at 1.80 V reads 54.53 mV against 41.05 +- 0.91 mV predicted from method A's 1000 and 200 pairs, 2.5 standard errors above. The cause is the censoring model at 65.5% clipped, whose fit reads 1.258 of the spread of the same structures' linear offsets, 2.1 of its own standard errors. The ratio splits into method A 0.992, draws 1.053, referral 0.994 and censoring 1.258.
- B3_ns_ps at 1.80 V reads 26.00 mV against 22.15 +- 0.96 mV predicted from method A's 200 pairs, 2.4 standard errors above. The cause is sampling of these 200 structures, whose read-back delvto put the offset at 1.202 of the population, 4.0 standard errors. The ratio splits into method A 1.031, draws 1.202, referral 0.997 and censoring 1.009.
