* inner file of the deck assembly test
rinner a 0 1k
