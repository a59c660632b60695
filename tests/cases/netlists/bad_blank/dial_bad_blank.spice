* placeholder with no circuit
