* LINEAR SOLVER
* KLU at the cold corners only: there Sparse 1.3 factors afe several times slower, and at 27 C and
* above KLU met singular matrices on rppd and PSP noise nodes (doc/notes/bench-cpu.md).
if $temp < 0
  option klu
end
