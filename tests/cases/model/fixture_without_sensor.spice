cl out 0 2p
