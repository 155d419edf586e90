# fosca-flash: design failures

Each failure met while designing: what was seen (and by which run), its cause, and its fix. A budget of
the architecture that the first cut does not meet is listed here too, with its figure, and stands in
signoff/pending until it is met.

