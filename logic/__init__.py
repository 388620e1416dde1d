"""Logic bench of the vm_encoder."""
