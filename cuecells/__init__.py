"""Layout primitives for IHP SG13G2 and the RFID tag supply regulator."""
