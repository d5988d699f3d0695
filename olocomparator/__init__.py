"""Rail-to-rail clocked comparator macro on SKY130 for column-parallel single-slope ADCs."""
