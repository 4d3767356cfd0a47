# linquad bench tools
