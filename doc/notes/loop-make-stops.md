# make loop stopped before the lock plot

## Seen
On a fresh clone `make loop` ran the loop bench for about 20 minutes and then stopped with the exit status 1 of `signoff sim`, because the bench printed no model_error_pct and the row model_agreement counted as failed. make then skipped the plot, so doc/lock_transient.png was never drawn, and the figures were only in the run's log.

## Fix
The targets loop and loop-whole keep signoff's exit status, draw the plot from the run's lock.csv, print the bench's `name = number` lines from its command.log, and only then exit with that status. A missing lock.csv or an empty log makes the target fail as well.
