"""lorimp: impulse-radio UWB transmit core on SKY130."""
