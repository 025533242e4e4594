* bank
