# CI's processor-minute print

`.ci/run` prints each stage's processor minutes and the run's total from bash's `times`, which counts
the finished children of the shell it runs in. Two versions printed 0.0 for every stage:

- the first piped `times` into awk, and a pipeline's parts run in subshells;
- the second wrote `times` to a file inside a function that was called as `$(core_minutes)`, and a
  command substitution is a subshell too, whose children's times start from zero.

Fix: `core_minutes` now runs in the shell itself and leaves its figure in `CORE_MINUTES`. A short
script with the same two functions, timing a 6 s and a 3 s busy loop (the second under a child bash),
printed 0.1, 0.1 and 0.2 core-minutes. `.ci/run` of commit f7126f9 printed 362.2 core-minutes in all
(sign-off 361.8, tables 0.4), the first run whose print is right.
