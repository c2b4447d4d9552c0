"""ILFD23 tooling."""
