"""Real-number model of the channel: block simulations, parameters and the Icarus runs."""
