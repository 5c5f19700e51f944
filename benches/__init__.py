"""Sign-off benches that signoff runs as commands at every corner; they judge written files and make no record."""
