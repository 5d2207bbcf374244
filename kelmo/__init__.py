"""kelmo: equation-driven sizing of compensated CMOS amplifiers on SKY130."""
