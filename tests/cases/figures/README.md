Written files of the CI set, copied as the report's figures tests read them (tests/figures_test.cpp):
`paths.csv` as `wudel verify` wrote it and `energy.csv`, `min_energy.csv` as `wudel energy` wrote
them, from `wudel all --config configs/ci.yaml --jobs 2` on the code of e195223 (energy.csv and
min_energy.csv rewritten from that run's libraries by `wudel energy` once each timing group took
its own internal_power group: xor2_1's rows changed); `path4.csv` as `wudel verify` wrote it in the
same command at 34a9a78, this branch before its rebase onto b3d4859 (the path check's delays, the same as at e195223).
