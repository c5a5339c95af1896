"""The sizing search: the design vector, the judgement of a candidate and the store of its runs."""
