# Sizes without the access length, for tests/cli.test
set puf(width_pullup) 0.42
set puf(width_pulldown) 0.42
set puf(width_access) 0.42
set puf(length_pullup) 0.15
set puf(length_pulldown) 0.15
