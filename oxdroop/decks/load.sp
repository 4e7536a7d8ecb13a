C_LOAD_{pin} {node} 0 {{cload_{node}}}
