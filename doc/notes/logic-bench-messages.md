# Logic bench lines read as a failed run

The first cut of the logic bench began every violation with "error:". The sign-off tool takes such a line in a bench's output as a failed run, so a controller that broke a rule gave no figure at all instead of a failure count, and a planted fault would have counted as a crash rather than a catch. The benches now begin a broken rule with "violation:" and keep "error:" for what stops the bench from running (an unreadable curve file, a bench that hangs), which must void the run.
