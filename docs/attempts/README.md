# Recorded attempts of the rows marked out_of_reach

One file for each attempt that `signoff/railtrim.toml` names in a row's `out_of_reach` list: what was tried, its
figures with their runs, and why it was not enough. Each summarises a numbered note of the design notes (named in
the file by issue, section and number); the notes hold the full text. The rows stay run, printed as unmet and listed
in signoff/pending.
