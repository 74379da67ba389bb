"""Symbol-by-symbol link model of eldwell-pam, characterised from the block decks at one corner."""
