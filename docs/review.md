# railtrim-sampler: the project's review table

One line for each finding of the design review of the plan (DR1-DR12, in the project's design review) and for each
case of the second review (issue 4, cases 1-3): the failing case in short, the test or run that shows it in this
project, and its state now. "Now" is the state at the last landing; each state names the run it comes from.

STATE-TABLE-PLACEHOLDER
